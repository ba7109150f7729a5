# Gates: each limit, a case just inside and one just past

Written by `portcorner gates` from `portcorner/gates.py`; each case is run by the code the sign-off uses (`spec`, `validate.compare_table`, the writer's size check, OpenSTA). Cases are built from the committed sample's inv_8 tables and sdfrtp_1 D setup and hold tables, scaled or shifted. Tests: `tests/test_gates.py` (and the Yosys-warning, unmet-list, per-class and SDF gates there and in `tests/test_twins.py`).

| gate | limit | case | must | result |
|---|---|---|---|---|
| held out | max(5 %, 2 ps) | delay 2.458 ns x1.049 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | delay 2.458 ns x1.051 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | delay 2.458 ns x0.951 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | delay 2.458 ns x0.949 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | delay 0.02785 ns +1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | delay 0.02785 ns +2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | delay 0.02785 ns -1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | delay 0.02785 ns -2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | transition 2.172 ns x1.049 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | transition 2.172 ns x1.051 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | transition 2.172 ns x0.951 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | transition 2.172 ns x0.949 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | transition 0.01735 ns +1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | transition 0.01735 ns +2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | transition 0.01735 ns -1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | transition 0.01735 ns -2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.5357 ns x1.049 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.5357 ns x1.051 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.5357 ns x0.951 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.5357 ns x0.949 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.03353 ns +1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.03353 ns +2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.03353 ns -1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | hold_rising rise_constraint -0.03353 ns -2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.7019 ns x1.049 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.7019 ns x1.051 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.7019 ns x0.951 (5 % > 2 ps) | pass | pass |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.7019 ns x0.949 (5 % > 2 ps) | fail | fail |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.009097 ns +1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.009097 ns +2.01 ps (2 ps > 5 %) | fail | fail |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.009097 ns -1.99 ps (2 ps > 5 %) | pass | pass |
| held out | max(5 %, 2 ps) | setup_rising rise_constraint 0.009097 ns -2.01 ps (2 ps > 5 %) | fail | fail |
| pin capacitance | 5 % | rise_capacitance 0.01831 pF x1.049 | pass | pass |
| pin capacitance | 5 % | rise_capacitance 0.01831 pF x1.051 | fail | fail |
| pin capacitance | 5 % | rise_capacitance 0.01831 pF x0.951 | pass | pass |
| pin capacitance | 5 % | rise_capacitance 0.01831 pF x0.949 | fail | fail |
| kit median, extracted | 10 % | every table x1.0999 | pass | pass |
| kit median, extracted | 10 % | every table x1.1001 | fail | fail |
| kit median, extracted | 10 % | every table x0.9001 | pass | pass |
| kit median, extracted | 10 % | every table x0.8999 | fail | fail |
| kit median, plain | 25 % | every table x1.2499 | pass | pass |
| kit median, plain | 25 % | every table x1.2501 | fail | fail |
| kit median, plain | 25 % | every table x0.7501 | pass | pass |
| kit median, plain | 25 % | every table x0.7499 | fail | fail |
| whole path | 10 % | STA = ngspice x1.0999 | pass | pass |
| whole path | 10 % | STA = ngspice x1.1001 | fail | fail |
| whole path | 10 % | STA = ngspice x0.9001 | pass | pass |
| whole path | 10 % | STA = ngspice x0.8999 | fail | fail |
| playback against the Python model | 1 % | played = Python x1.0099 | pass | pass |
| playback against the Python model | 1 % | played = Python x1.0101 | fail | fail |
| playback against the Python model | 1 % | played = Python x0.9901 | pass | pass |
| playback against the Python model | 1 % | played = Python x0.9899 | fail | fail |
| ring: OpenSTA against the slope | 10 % | STA = slope x1.0999 | pass | pass |
| ring: OpenSTA against the slope | 10 % | STA = slope x1.1001 | fail | fail |
| ring: OpenSTA against the slope | 10 % | STA = slope x0.9001 | pass | pass |
| ring: OpenSTA against the slope | 10 % | STA = slope x0.8999 | fail | fail |
| ring: period against N | R^2 >= 0.999 | R^2 0.999001 | pass | pass |
| ring: period against N | R^2 >= 0.999 | R^2 0.999000 | pass | pass |
| ring: period against N | R^2 >= 0.999 | R^2 0.998999 | fail | fail |
| ring: homogeneous spread | <= 2 % | spread 1.99 % | pass | pass |
| ring: homogeneous spread | <= 2 % | spread 2.01 % | fail | fail |
| ring: NAND-gated spread | >= 30 % | spread 30.01 % | pass | pass |
| ring: NAND-gated spread | >= 30 % | spread 29.99 % | fail | fail |
| ring: virtual rail | mean >= 99 % of VDD | mean = VDD x0.9901 | pass | pass |
| ring: virtual rail | mean >= 99 % of VDD | mean = VDD x0.9899 | fail | fail |
| ring: virtual rail | mean >= 99 % of VDD | mean = VDD x1 | pass | pass |
| per-cell file size | < 51200 bytes | 51199 bytes | pass | pass |
| per-cell file size | < 51200 bytes | 51200 bytes | fail | fail |
| OpenSTA reads with no warning | 0 warnings | the committed sample | pass | pass |
| OpenSTA reads with no warning | 0 warnings | tests/cases/sta_warn.lib (1 warning) | fail | fail |

Whole-path and SDF checks: set_input_transition 0.1 [all_inputs], set_load 0.01 [all_outputs], no clock.
Unmet list: a figure met with its row still listed fails; missed without a row fails; missed with a row xfails; a skip or xfail without a row fails the run.
