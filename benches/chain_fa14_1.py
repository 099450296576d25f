#!/usr/bin/env python3
# Chain bench figures

import os
import sys
from pathlib import Path

STATES = ["000", "001", "011", "010", "110", "111", "101", "100", "000",
          "100", "101", "111", "110", "010", "011", "001", "000"]
PERIOD = 20e-9
SAMPLE = 19.5e-9
SIGNALS = ["s1", "co1", "s2", "co2", "s3", "co3", "s4", "co4"]


def expected(state):
    a, b, ci = (int(bit) for bit in state)
    s, co = a ^ b ^ ci, int(a + b + ci >= 2)
    # second cells: (S, 1, 0) into the A chain and (1, S, 0) into the B chain
    return {"s1": s, "co1": co, "s2": 1 - s, "co2": s, "s3": s, "co3": co, "s4": 1 - s, "co4": s}


def read_columns(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a row of numbers")
        if len(values) != 2 * len(SIGNALS):
            raise SystemExit(f"{path}:{number}: expected {2 * len(SIGNALS)} columns, found {len(values)}")
        rows.append(values)
    if not rows:
        raise SystemExit(f"{path}: no data")
    return rows


def count_errors(rows, vdd):
    times = [row[0] for row in rows]
    if times[-1] < (len(STATES) - 1) * PERIOD + SAMPLE:
        raise SystemExit(f"the transient stops at {times[-1] * 1e9:.1f} ns, short of the last sample")
    errors, worst = 0, 0.0
    for index, state in enumerate(STATES):
        when = index * PERIOD + SAMPLE
        row = min(rows, key=lambda r: abs(r[0] - when))
        for column, name in enumerate(SIGNALS):
            level = row[2 * column + 1]
            want = expected(state)[name]
            miss = (vdd - level) if want else level
            worst = max(worst, miss / vdd)
            if (want and level < 0.9 * vdd) or (not want and level > 0.1 * vdd):
                errors += 1
    return errors, 100.0 * worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    errors, loss = count_errors(read_columns(folder / "chain_fa14_1.dat"), vdd)
    print(f"errors = {errors}")
    print(f"swing_loss_pct = {loss:.3f}")


if __name__ == "__main__":
    main()
