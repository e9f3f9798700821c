# CI stage times

Written by `.ci/run` at every run, from the stages that `make test` timed. Core-minutes are the wall time times the 2 cores that `nproc` gave, so only a run on two cores (`taskset -c 0,1 bash .ci/run`) shows the budget of 120 core-minutes fairly. CPU minutes are the user and system time of each stage's processes.

| Stage | Wall time, s | CPU minutes | Core-minutes | Budget, core-minutes | Exit |
|---|---|---|---|---|---|
| env | 19.5 | 0.4 | 0.7 | 3 | 0 |
| unit | 57.6 | 1.0 | 1.9 | 2, with the structure proof | 0 |
| views | 26.3 | 0.4 | 0.9 | 4, with Verilog | 0 |
| loop | 39.5 | 0.7 | 1.3 | in sign-off | 0 |
| extract | 2.8 | 0.1 | 0.1 | 4 | 0 |
| lib | 70.6 | 2.2 | 2.4 | 20 | 0 |
| verilog | 0.5 | 0.0 | 0.0 | in views | 0 |
| block | 25.1 | 0.7 | 0.8 | 6 | 0 |
| signoff | 282.2 | 8.4 | 9.4 | 50, and 15 for faults | 0 |

The whole run took 8.7 minutes of wall time, 17.5 core-minutes of the 120 that the architecture allows.
