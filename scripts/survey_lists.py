#!/usr/bin/env python3
# Full-adder survey lists

import argparse
import json
import re
import sys
from pathlib import Path

SEQUENCE_LEAD = "The following is the input sequence applied to the full-adder cells:"
OUTPUTS_LEAD = ("The previous input sequence leads to the following corresponding sum and carry-out (cout) "
                "outputs:")
OUTPUT_LABELS = {"sum": "Sum", "cout": "cout"}
SECTION_NUMBER = "3"
SMALL_WORDS = {"a", "an", "and", "as", "at", "by", "for", "in", "of", "on", "or", "the", "to"}
COMMAND = "scripts/survey_lists.py --reference <text copy of the survey> --out tests/fixtures/survey_lists.json"


class ReferenceError(Exception):
    pass


def lead_pattern(lead):
    # Match the lead across any line breaks of the text copy
    return re.compile(r"\s+".join(re.escape(word) for word in lead.split()))


def fenced_blocks(text, lead, count):
    match = lead_pattern(lead).search(text)
    if not match:
        raise ReferenceError(f"block heading not found: '{lead}'")
    blocks = []
    position = match.end()
    for _ in range(count):
        # Take only blocks that follow the heading with nothing but blank lines between
        opening = re.compile(r"\s*^```[^\n]*\n", re.M).match(text, position)
        if not opening:
            raise ReferenceError(f"fenced block missing after '{lead}'")
        closing = re.compile(r"^```\s*$", re.M).search(text, opening.end())
        if not closing:
            raise ReferenceError(f"fenced block after '{lead}' is not closed")
        blocks.append(text[opening.end():closing.start()])
        position = closing.end()
    return blocks


def parse_list(block, label):
    # Take the <...> list, with or without a "label:" in front
    body = block.strip()
    if label:
        if not re.match(rf"{re.escape(label)}\s*:", body):
            raise ReferenceError(f"block does not start with '{label}:'")
        body = body.split(":", 1)[1].strip()
    name = label or "input sequence"
    if not body.startswith("<"):
        raise ReferenceError(f"{name}: no '<' opens the list")
    if ">" not in body:
        raise ReferenceError(f"{name}: the list is not closed by '>'")
    inside, rest = body[1:].split(">", 1)
    if rest.strip():
        raise ReferenceError(f"{name}: text after the closing '>': {rest.strip()!r}")

    values = []
    for index, entry in enumerate(inside.split(",")):
        entry = " ".join(entry.split())
        if not re.fullmatch(r"-?[0-9]+", entry):
            raise ReferenceError(f"{name}: entry {index} is not an integer: {entry!r}")
        values.append(int(entry))
    return values


def title_case(line):
    words = []
    for index, word in enumerate(line.lower().split()):
        if index and word in SMALL_WORDS:
            words.append(word)
        else:
            words.append("-".join(part[:1].upper() + part[1:] for part in word.split("-")))
    return " ".join(words)


def find_title(text):
    for line in text.splitlines():
        if line.strip():
            return title_case(line.strip()) if line.strip().isupper() else line.strip()
    raise ReferenceError("the text is empty")


def find_section(text, lead):
    # Take the last numbered heading of section 3 ahead of the input sequence
    end = lead_pattern(lead).search(text).start()
    heading = None
    for match in re.finditer(r"^(\d+(?:\.\d+)*)\s+([A-Z][^\n.]{0,79})$", text[:end], re.M):
        if match.group(1).split(".")[0] == SECTION_NUMBER:
            heading = match
    if not heading:
        raise ReferenceError(f"no section {SECTION_NUMBER} heading ahead of the input sequence")
    name = heading.group(2).strip()
    return heading.group(1), title_case(name) if name.isupper() else name


def read_lists(text):
    text = text.replace("\r\n", "\n")
    sequence_block, = fenced_blocks(text, SEQUENCE_LEAD, 1)
    output_blocks = fenced_blocks(text, OUTPUTS_LEAD, 2)
    lists = {"input_sequence": parse_list(sequence_block, None)}

    # Find each output block by its label
    for key, label in OUTPUT_LABELS.items():
        found = [block for block in output_blocks if re.match(rf"\s*{re.escape(label)}\s*:", block)]
        if not found:
            raise ReferenceError(f"no '{label}:' block after '{OUTPUTS_LEAD}'")
        lists[key] = parse_list(found[0], label)

    title = find_title(text)
    number, name = find_section(text, SEQUENCE_LEAD)
    return {
        "generated_by": f"{COMMAND}, from {title}, Section {number} ({name}); do not edit",
        "title": title,
        "section": number,
        "section_title": name,
        **lists,
    }


def dump(record):
    # Keep each list on one line, as printed
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in record.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the full-adder survey's input sequence and output lists.")
    parser.add_argument("--reference", type=Path, required=True, help="text copy of the survey")
    parser.add_argument("--out", type=Path, default=Path("tests/fixtures/survey_lists.json"))
    args = parser.parse_args(argv)

    # Read and parse the reference
    print(f"survey lists: reading {args.reference}", flush=True)
    try:
        record = read_lists(args.reference.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ReferenceError) as error:
        print(f"survey lists: error: {error}", file=sys.stderr)
        return 1
    for key in ("input_sequence", *OUTPUT_LABELS):
        print(f"survey lists: {key}, {len(record[key])} entries", flush=True)

    # Write the fixture
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(dump(record), encoding="utf-8")
    print(f"survey lists: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
