# CI stage times

Written by `.ci/run` at every run, from the stages that `make test` timed. Core-minutes are the wall time times the 2 cores that `nproc` gave, so only a run on two cores (`taskset -c 0,1 bash .ci/run`) shows the budget of 120 core-minutes fairly. CPU minutes are the user and system time of each stage's processes.

| Stage | Wall time, s | CPU minutes | Core-minutes | Budget, core-minutes | Exit |
|---|---|---|---|---|---|
| env | 13.1 | 0.2 | 0.4 | 3 | 0 |
| unit | 60.7 | 1.0 | 2.0 | 2, with the structure proof | 0 |
| views | 29.1 | 0.5 | 1.0 | 4, with Verilog | 0 |
| loop | 44.8 | 0.7 | 1.5 | in sign-off | 0 |
| study | 79.0 | 2.5 | 2.6 | in sign-off | 0 |
| extract | 2.4 | 0.1 | 0.1 | 4 | 0 |
| lib | 220.6 | 7.3 | 7.4 | 20 | 0 |
| verilog | 0.7 | 0.0 | 0.0 | in views | 0 |
| block | 11.9 | 0.3 | 0.4 | 6 | 0 |
| signoff | 383.9 | 12.3 | 12.8 | 50, and 15 for faults | 0 |

The whole run took 14.1 minutes of wall time, 28.2 core-minutes of the 120 that the architecture allows.
