Stand-in printouts of the step_paths bench for tests/test_steptable.py, errors of 0 to 300 mV at 5 to
1000 ns after the edge as the bench prints them, every current in mA.

| File | What it holds |
|---|---|
| constant_0.1ma.log, constant_20ma.log | the pass device 1.5 mA at 25 mV and above, linear below, at every time; ea's pin nothing; hand-over at 850 ns (0.1 mA), closed loop elsewhere (20 mA) |
| zero_0.1ma.log | no path answers; ea's pin never carried 10% of the step |
| lag_0.1ma.log | the pass device 0.1 S behind a 100 ns lag, 0.1 e (1 - exp(-t/100 ns)) mA with e in mV; no hand-over within the run |
| swapped_0.1ma.log | constant_0.1ma.log with the pass device's sign swapped |
| failed.log | the bench's line for a run with no operating point |
| truncated.log, cut_line.log, garbled.log, duplicate.log, unknown_figure.log, no_outcome.log, not_regulating.log | constant_0.1ma.log cut short, with a figure's value cut off, a value that is no number, a figure twice, a name the bench does not print, no closed-loop outcome, VSNS 12% low at rest |
