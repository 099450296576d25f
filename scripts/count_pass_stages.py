#!/usr/bin/env python3
# Pass stage count of a netlist

import argparse
import sys
from pathlib import Path

import check_drivers
from check_drivers import SUPPLY_PINS, CheckError, Nets, counted, flatten_module, net_labels, pass_cells

VERILOG_SUFFIXES = {".v", ".vg"}
DEFAULT_LIMIT = 1


def say(text):
    print(f"count_pass_stages: {text}", flush=True)


# Liberty cells

def read_cells(paths):
    cells = check_drivers.read_cells(paths, say)
    return cells, pass_cells(cells)


# Netlist

def is_filler(cells, modules, name):
    return name in cells and name not in modules and not cells[name].signal_pins()


def read_netlist(path, cells, wanted_top):
    source = str(path)
    if Path(path).suffix.lower() not in VERILOG_SUFFIXES:
        raise CheckError(f"netlist {source}: not a Verilog file (.v, .vg)")
    modules, top = check_drivers.read_modules(path, cells, wanted_top, say)

    # Drop fill and tap cells, which may connect only supplies
    fillers = {}
    for name, module in modules.items():
        kept = []
        for instance in module.instances:
            if not is_filler(cells, modules, instance.cell):
                kept.append(instance)
                continue
            cell = cells[instance.cell]
            for pin in instance.connections:
                if pin not in cell.supplies and pin not in SUPPLY_PINS:
                    raise CheckError(f"{instance.where}: cell {cell.name} has no pin {pin} "
                                     f"(instance {instance.name})")
            fillers[name] = fillers.get(name, 0) + 1
        module.instances = kept

    nets = Nets()
    counts = {"cells": 0}
    flatten_module(modules[top], (), modules, cells, nets, [top], counts)
    return nets, counts["cells"], placed_fillers(top, modules, fillers)


def placed_fillers(name, modules, fillers):
    children = [instance.cell for instance in modules[name].instances if instance.cell in modules]
    return fillers.get(name, 0) + sum(placed_fillers(child, modules, fillers) for child in children)


# Pass graph

def pass_graph(nets, cells, passing):
    kinds, outputs, inputs = {}, {}, {}
    for node, instance, cell, pin in nets.pins:
        if cell not in passing:
            continue
        kinds[instance] = cell
        root = nets.find(node)
        if cells[cell].drives(pin):
            outputs.setdefault(root, []).append((instance, pin))
        if cells[cell].directions[pin] in ("input", "inout"):
            inputs.setdefault(root, []).append((instance, pin))

    # Join each pass output to every pass input on its net
    labels = net_labels(nets)
    links = {instance: {} for instance in kinds}
    for root, drivers in outputs.items():
        for source, output in drivers:
            for target, pin in inputs.get(root, []):
                if (source, output) != (target, pin):
                    links[source].setdefault(target, (output, labels.get(root, "(unnamed)"), pin))
    return kinds, links


def sorted_topologically(links):
    waiting = {instance: 0 for instance in links}
    for targets in links.values():
        for target in targets:
            waiting[target] += 1
    ready = [instance for instance, count in waiting.items() if not count]
    order = []
    while ready:
        instance = ready.pop(0)
        order.append(instance)
        for target in links[instance]:
            waiting[target] -= 1
            if not waiting[target]:
                ready.append(target)
    return order


def strong_components(links, members):
    index, low, stack, stacked, components = {}, {}, [], set(), []
    for root in members:
        if root in index:
            continue
        index[root] = low[root] = len(index)
        stack.append(root)
        stacked.add(root)
        work = [(root, iter(links[root]))]
        while work:
            instance, targets = work[-1]
            for target in targets:
                if target not in members:
                    continue
                if target not in index:
                    index[target] = low[target] = len(index)
                    stack.append(target)
                    stacked.add(target)
                    work.append((target, iter(links[target])))
                    break
                if target in stacked:
                    low[instance] = min(low[instance], index[target])
            else:
                work.pop()
                if work:
                    parent = work[-1][0]
                    low[parent] = min(low[parent], low[instance])
                if low[instance] == index[instance]:
                    component = []
                    while not component or component[-1] != instance:
                        component.append(stack.pop())
                        stacked.discard(component[-1])
                    components.append(component)
    return components


def find_cycles(links, order):
    # Name one cycle in each strongly connected group of the instances the sort left over
    position = {instance: number for number, instance in enumerate(links)}
    members = set(links) - set(order)
    cycles = []
    for component in strong_components(links, members):
        start = min(component, key=position.get)
        if len(component) == 1 and start not in links[start]:
            continue
        parents, queue = {start: None}, [start]
        while queue:
            instance = queue.pop(0)
            if start in links[instance]:
                cycle = [start]
                while instance is not None:
                    cycle.insert(1, instance)
                    instance = parents[instance]
                cycles.append(cycle[1:] + [start])
                break
            for target in links[instance]:
                if target in component and target not in parents:
                    parents[target] = instance
                    queue.append(target)
    return sorted(cycles, key=lambda cycle: position[cycle[0]])


def longest_paths(links, order):
    sources = {instance: [] for instance in links}
    for source, targets in links.items():
        for target in targets:
            sources[target].append(source)

    # Count the stages up to and from each instance
    before, after, back, ahead = {}, {}, {}, {}
    for instance in order:
        back[instance] = max(sources[instance], key=lambda source: before[source], default=None)
        before[instance] = 1 + (before[back[instance]] if back[instance] else 0)
    for instance in reversed(order):
        ahead[instance] = max(links[instance], key=lambda target: after[target], default=None)
        after[instance] = 1 + (after[ahead[instance]] if ahead[instance] else 0)
    return before, after, back, ahead


def walk(instance, steps):
    path = [instance]
    while steps[path[-1]]:
        path.append(steps[path[-1]])
    return path


def described(path, kinds, links):
    text = f"{path[0]} ({kinds[path[0]]})"
    for source, target in zip(path, path[1:]):
        output, net, pin = links[source][target]
        text += f" {output} -> net {net} -> {pin} {target} ({kinds[target]})"
    return text


def check(kinds, links, order, limit):
    before, after, back, ahead = longest_paths(links, order)
    middle = max(order, key=lambda instance: before[instance] + after[instance])
    longest = walk(middle, back)[::-1] + walk(middle, ahead)[1:]

    # Name a path through every link that ends past the limit, longest first
    over = [(source, target) for source in order for target in links[source] if before[source] >= limit]
    over.sort(key=lambda link: -(before[link[0]] + after[link[1]]))
    reports, covered = [], set()
    for source, target in over:
        if (source, target) in covered:
            continue
        path = walk(source, back)[::-1] + walk(target, ahead)
        covered.update(zip(path, path[1:]))
        reports.append(f"{counted(len(path), 'pass stage')}, limit {limit}: {described(path, kinds, links)}")
    return reports, longest


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the pass-cell stages in a row on every path of a netlist.")
    parser.add_argument("netlist", type=Path, help="structural Verilog (.v)")
    parser.add_argument("--liberty", type=Path, nargs="+", action="extend", default=[], metavar="LIB")
    parser.add_argument("--max-stages", type=int, default=DEFAULT_LIMIT, metavar="N",
                        help=f"pass cells allowed in a row (default {DEFAULT_LIMIT})")
    parser.add_argument("--top", help="top module when the netlist has several")
    args = parser.parse_args(argv)
    if args.max_stages < 1:
        parser.error("--max-stages must be 1 or more")

    try:
        if not args.netlist.is_file():
            raise CheckError(f"netlist {args.netlist}: no such file")
        if not args.liberty:
            raise CheckError("no Liberty file given (--liberty), so no cell is known")

        # Read the views and the netlist
        cells, passing = read_cells(args.liberty)
        say(f"pass cells: {', '.join(sorted(passing))}")
        nets, count, fillers = read_netlist(args.netlist, cells, args.top)
        kinds, links = pass_graph(nets, cells, passing)
        say(f"found {counted(count, 'cell instance')}, {len(kinds)} of pass cells, "
            f"{counted(fillers, 'fill or tap cell')} left out")
        if not kinds:
            raise CheckError(f"netlist {args.netlist}: no pass cell instances, so nothing was counted")
    except CheckError as error:
        print(f"count_pass_stages: error: {error}", file=sys.stderr, flush=True)
        return 2

    # Refuse cycles, whose stages have no count
    order = sorted_topologically(links)
    if len(order) < len(links):
        cycles = find_cycles(links, order)
        for cycle in cycles:
            print(f"cycle of {counted(len(cycle) - 1, 'pass stage')}: {described(cycle, kinds, links)}", flush=True)
        say(f"{counted(len(cycles), 'cycle')} through pass cells")
        return 1
    # Follow every path through pass outputs
    reports, longest = check(kinds, links, order, args.max_stages)
    for report in reports:
        print(report, flush=True)
    if reports:
        say(f"{counted(len(reports), 'pass path')} longer than {counted(args.max_stages, 'stage')}, "
            f"the longest has {len(longest)}")
        return 1
    say(f"longest pass path has {counted(len(longest), 'stage')}, within the limit of {args.max_stages}: "
        f"{described(longest, kinds, links)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
