# CI stage times

Written by `.ci/run` at every run, from the stages that `make test` timed. Core-minutes are the wall time times the 2 cores that `nproc` gave, so only a run on two cores (`taskset -c 0,1 bash .ci/run`) shows the budget of 120 core-minutes fairly. CPU minutes are the user and system time of each stage's processes.

| Stage | Wall time, s | CPU minutes | Core-minutes | Budget, core-minutes | Exit |
|---|---|---|---|---|---|
| env | 14.3 | 0.3 | 0.5 | 3 | 0 |
| unit | 59.4 | 1.0 | 2.0 | 2, with the structure proof | 0 |
| views | 25.6 | 0.4 | 0.9 | 4, with Verilog | 0 |
| loop | 35.6 | 0.6 | 1.2 | in sign-off | 0 |
| study | 71.0 | 2.2 | 2.4 | in sign-off | 0 |
| extract | 2.2 | 0.0 | 0.1 | 4 | 0 |
| lib | 225.8 | 7.5 | 7.5 | 20 | 0 |
| verilog | 0.7 | 0.0 | 0.0 | in views | 0 |
| block | 14.4 | 0.4 | 0.5 | 6 | 0 |
| signoff | 374.8 | 12.0 | 12.5 | 50, and 15 for faults | 0 |

The whole run took 13.7 minutes of wall time, 27.5 core-minutes of the 120 that the architecture allows.
