# Production test program

The production tester reaches the converter through one pin. With tm high, rajvga_tmux opens the signal path
and routes a cascoded 1:1 copy of I_exp to tpad, which the tester holds anywhere from 0 to 1.0 V. You step vc
over the control span, read the current out of tpad at each step, and pass the table to the test program. It
fits an exponential to the table (least squares on ln I against vc - vcref), and judges the part on the slope,
the intercept, the conformity and the span of that fit.

The tester's own interface is not part of the project. The program's core is a function on the measured table
(`judge` and `analyse` in `testprog/program.py`), and the command described here reads that table from a file.
You connect the tester by having it write the file, or by calling the function from the tester's own Python.

## Step plan

The span scales with I_C, 0.20 V either side of vcref for each 1.0 uA, always in 21 even steps.

| I_C | vc - vcref | steps | step |
|---|---|---|---|
| 1.0 uA | -0.20 to +0.20 V | 21 | 20 mV |
| 0.6 uA | -0.12 to +0.12 V | 21 | 12 mV |

Each step must lie within 5% of a step of its planned value. vcref is 0.25 V, so at 1.0 uA vc runs from
0.05 to 0.45 V.

## Data file

The data file is a small CSV file with one header line, which names each quantity with its unit in
parentheses, and one row for each step in the order of the plan. Lines that begin with `#` are comments.

```
# part 17, wafer 3
control (V),pad current (uA)
-0.2000,0.16102
-0.1800,0.17194
...
0.2000,0.72472
```

The control column is vc - vcref in V and the current column is the current out of tpad in uA. The program
takes no other unit. A header that states mA or A is refused, and so is a current below 5 nA or above 50 uA,
because the pad sources about 0.05 to 0.8 uA over the span at both values of I_C. A column written in A or nA
under a uA header therefore never reaches the fit.

## Running the program

You run it from the project's root, with I_C of the sweep in uA:

```
python3 -m testprog part17.csv --ic 1.0
```

It prints the part, I_C, one line for each figure with its limits and verdict, then PASS or FAIL. The example
below is the pad current of the testpad bench at tt with tpad at 0.5 V, from the testpad run of `signoff run
signoff/rajvga.toml` on the final circuit (extracted core, other blocks from their schematics).

```
part = part17.csv
ic = 1 uA
slope = 33.6 dB/V (at least 27.5) pass
intercept = 0.3493 uA (0.3 to 0.43) pass
conformity = 4.292 % (at most 6) pass
span = 13.07 dB (at least 11) pass
PASS
```

| figure | unit | definition |
|---|---|---|
| slope | dB/V | 20 k / ln 10, k the fitted rate of I = I_0 exp(k (vc - vcref)) |
| intercept | uA | I_0, the fitted pad current at vc = vcref |
| conformity | % | Largest abs(I/I_fit - 1) over the steps |
| span | dB | 20 log10 of the current at the last step over that at the first |

| exit status | meaning |
|---|---|
| 0 | PASS, every figure within its limits |
| 1 | FAIL, at least one figure outside its limits (marked FAIL) |
| 2 | Refused, nothing judged. The reason is printed on stderr and nothing on stdout |

A refused part is never a pass, and you bin it as a reject or test it again. The program refuses a missing or
unreadable file, a header that does not name both columns with their units, a row that is not two numbers, nan
or inf, a table that is not on the step plan of the I_C given (for example a 0.6 uA sweep judged as 1.0 uA), a
current outside 5 nA to 50 uA, and a current that is not monotonic. The bare converter law folds where squarer
A's input crosses zero (near -0.18 V at I_C = 0.6 uA over the 1.0 uA plan). rajvga_vi limits the control current
so that a good part never folds, and a folded curve is refused rather than fitted.

## Limits

The limits are read from `testprog/limits.toml`, one table for each value of I_C, with the reason for each limit
beside it. A figure without a limit, or a key the program does not know, makes the program refuse to run.

| figure | 1.0 uA | 0.6 uA |
|---|---|---|
| slope (dB/V) | at least 27.5 | at least 30.5 |
| intercept (uA) | 0.30 to 0.43 | 0.10 to 0.195 |
| conformity (%) | at most 6 | at most 25.5 |
| span (dB) | at least 11 | at least 7 |

At 1.0 uA the conformity and the span are the specification's converter row (within 6% of a fitted exponential
over at least 11 dB), and the slope follows from 11 dB over 0.4 V. The specification binds its rows over the span
at 1.0 uA only, so the limits at 0.6 uA, and both intercept windows, are screens taken from the runs. Each is the
extreme of the five corners, moved out by twice the largest shift from tt among 10 fixed-seed mismatch samples.
The corner figures come from `signoff sim signoff/rajvga.toml testpad --corner C --samples 0` (the pad current at
1.0 uA) and the same command for conv_law (the I_exp master at 0.6 uA) at tt, ss_cold, ff_hot, ss_cold_rlow and
ff_hot_rhigh. The mismatch shifts come from the conv_law samples of `signoff run signoff/rajvga.toml`. Every run
used the extracted core and the other blocks from their schematics. The crossings of `benches/crossings/` were not
run for these limits, and neither were shifts of ibias or of I_C from the tester.

The screens at 0.6 uA are wide because one of the 10 samples (sample 9) gives a conformity of 11.7% at 0.6 uA,
against 2.2% at tt, and the rule doubles that shift; at 1.0 uA the same sample gives 5.03%.

## Check against the testbench

Each run of the testpad bench also passes the pad current at tpad = 0.5 V through the program's `analyse`,
beside the same fit on the I_exp master (the figures of conv_law). Its rows hold the differences to
what a 3% pad error allows, and the testprog rows of `signoff run signoff/rajvga.toml` gave these on the final
circuit (extracted core, other blocks from their schematics).

| figure | limit | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| slope, pad (dB/V) | | 33.60 | 32.10 | 35.68 | 39.78 | 28.43 |
| intercept, pad (uA) | | 0.3494 | 0.3431 | 0.3546 | 0.3416 | 0.3565 |
| conformity, pad (%) | | 4.291 | 3.836 | 4.563 | 5.265 | 3.206 |
| testprog_slope, difference (%) | at most 6.9 | 0.012 | 0.0066 | 0.016 | 0.0065 | 0.016 |
| testprog_intercept, difference (%) | at most 3.1 | 0.036 | 0.017 | 0.056 | 0.017 | 0.055 |
| testprog_err, difference (points) | at most 8.8 | 0.0008 | 0.0005 | 0.0013 | 0.0008 | 0.0009 |

## Tests

`python3 -m pytest -q tests/test_testprog.py` runs the program on the cases in `tests/cases/testprog/`, which
`tests/cases/testprog/make_cases.py` writes. They hold an exact exponential at each I_C, a falling one, two known
bows, the worst point at the first and at the last step, an intercept out of its window, a folded curve, wrong
units, wrong step plans, and garbled and short files. The shared fit is tested in `tests/test_expfit.py`.
