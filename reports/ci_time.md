# CI stage times

Written by `.ci/run` at every run, from the stages that `make test` timed. Core-minutes are the wall time times the 2 cores that `nproc` gave, so only a run on two cores (`taskset -c 0,1 bash .ci/run`) shows the budget of 120 core-minutes fairly. CPU minutes are the user and system time of each stage's processes.

| Stage | Wall time, s | CPU minutes | Core-minutes | Budget, core-minutes | Exit |
|---|---|---|---|---|---|
| env | 12.9 | 0.3 | 0.4 | 3 | 0 |
| unit | 87.2 | 1.5 | 2.9 | 2, with the structure proof | 0 |
| views | 33.0 | 0.6 | 1.1 | 4, with Verilog | 0 |
| loop | 42.4 | 0.7 | 1.4 | in sign-off | 0 |
| study | 182.6 | 5.8 | 6.1 | in sign-off | 0 |
| extract | 5.2 | 0.1 | 0.2 | 4 | 0 |
| lib | 698.4 | 23.1 | 23.3 | 20 | 0 |
| verilog | 0.7 | 0.0 | 0.0 | in views | 0 |
| block | 24.0 | 0.7 | 0.8 | 6 | 0 |
| signoff | 1506.0 | 48.6 | 50.2 | 50, and 15 for faults | 0 |

The whole run took 43.3 minutes of wall time, 86.6 core-minutes of the 120 that the architecture allows.
