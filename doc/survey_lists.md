# Survey input sequence

The davis benches drive each full adder, `bagel_fa14_1` first, through the
input sequence of "Survey and Evaluation of Low-Power Full-Adder Cells"
(A. Sayed, H. Al-Asaad), Section 3, which steps through every transition
between the eight input states. The same section prints the Sum and cout lists
that the sequence should give. `scripts/survey_lists.py` copies the sequence and
both lists into `tests/fixtures/survey_lists.json`, exactly as printed.
`bagel/survey.py` computes the expected outputs from S = A ^ B ^ CI and
CO = maj(A, B, CI), which the benches check against, and writes them to
`tests/cases/davis_expected.tsv` for you to read.

## Bit order

An input state is numbered n = 4·A + 2·B + CI, so A is the most significant
bit and state 6 means A = 1, B = 1, CI = 0. This is the numbering that
`doc/fa14_sizing.md` uses at the cell pins. Note that S and CO are symmetric in
A, B and CI, so the printed lists cannot tell one bit order from another. Every
one of the six orders gives the same 28 differences.

## Alignment

Printed entry k is read as the output while step k of the sequence is applied,
with steps counted from 0. The table counts the mismatches when you read the
printed entries two, one or no places behind or ahead of the steps.

| printed entry read against step | Sum | cout |
| --- | --- | --- |
| k - 2 | 25 of 55 | 18 of 55 |
| k - 1 | 29 of 56 | 26 of 55 |
| k | 21 of 57 | 7 of 55 |
| k + 1 | 32 of 57 | 28 of 54 |
| k + 2 | 3 of 57 | 19 of 53 |

The cout list fits only with no shift. The Sum list fits best when it is read
two entries ahead, where only steps 3, 4 and 7 differ, which suggests that its
two surplus entries sit near its start. Both lists are read with no shift,
because the document gives them as the outputs that correspond to the sequence.
A shift of one in either direction (for example the output after each
transition) fits neither list.

## Lengths and coverage

| list | printed entries | states | difference |
| --- | --- | --- | --- |
| input sequence | 57 | 57 | 0 |
| Sum | 59 | 57 | +2 |
| cout | 55 | 57 | -2 |

The 57 states make 56 transitions. They cover each of the 56 ordered pairs of
distinct states exactly once and never hold a state, as the document intends.

## Differences from the Boolean equations

The printed lists differ from the equations at the 28 positions below, 21 in
Sum and 7 in cout. Beyond these, Sum has two entries (positions 57 and 58) past
the last step, and cout stops two entries short, with no entry for steps 55 and
56. These differences are a finding about the document and fail nothing. The
benches compare the cells with the equations, never with the printed lists.

| list | position | state | A B CI | printed | computed |
| --- | --- | --- | --- | --- | --- |
| Sum | 6 | 0 | 0 0 0 | 1 | 0 |
| Sum | 7 | 4 | 1 0 0 | 0 | 1 |
| Sum | 13 | 7 | 1 1 1 | 0 | 1 |
| Sum | 14 | 1 | 0 0 1 | 0 | 1 |
| Sum | 17 | 3 | 0 1 1 | 1 | 0 |
| Sum | 19 | 4 | 1 0 0 | 0 | 1 |
| Sum | 21 | 5 | 1 0 1 | 1 | 0 |
| Sum | 25 | 7 | 1 1 1 | 0 | 1 |
| Sum | 27 | 3 | 0 1 1 | 1 | 0 |
| Sum | 29 | 4 | 1 0 0 | 0 | 1 |
| Sum | 31 | 5 | 1 0 1 | 1 | 0 |
| Sum | 35 | 7 | 1 1 1 | 0 | 1 |
| Sum | 36 | 3 | 0 1 1 | 1 | 0 |
| Sum | 39 | 5 | 1 0 1 | 1 | 0 |
| Sum | 43 | 7 | 1 1 1 | 0 | 1 |
| Sum | 44 | 4 | 1 0 0 | 0 | 1 |
| Sum | 45 | 5 | 1 0 1 | 1 | 0 |
| Sum | 49 | 7 | 1 1 1 | 0 | 1 |
| Sum | 50 | 5 | 1 0 1 | 1 | 0 |
| Sum | 51 | 6 | 1 1 0 | 1 | 0 |
| Sum | 53 | 7 | 1 1 1 | 0 | 1 |
| cout | 43 | 7 | 1 1 1 | 0 | 1 |
| cout | 44 | 4 | 1 0 0 | 1 | 0 |
| cout | 45 | 5 | 1 0 1 | 0 | 1 |
| cout | 46 | 4 | 1 0 0 | 1 | 0 |
| cout | 47 | 6 | 1 1 0 | 0 | 1 |
| cout | 48 | 4 | 1 0 0 | 1 | 0 |
| cout | 54 | 6 | 1 1 0 | 0 | 1 |

## Reproducing

You can print every figure on this page with

```
build/venv/bin/python -m bagel.survey --expected tests/cases/davis_expected.tsv --lists tests/fixtures/survey_lists.json
```

which also rewrites `tests/cases/davis_expected.tsv`. To copy the lists again
from a text copy of the survey, you pass its path to the script:

```
build/venv/bin/python scripts/survey_lists.py --reference PATH --out tests/fixtures/survey_lists.json
```

The script stops with an error if a block is missing, a list is not closed or an
entry is not an integer, and it never corrects an entry.
