# Listed misses

A test case that fails is kept and listed here, with its reason. Each is marked as an expected failure in its test file, so it does not fail CI, and an unexpected pass does.

| Test | What misses | Figures |
|---|---|---|
| `tests/test_second_pole.py::test_second_pole_against_the_macromodel` | The second-pole formula of the architecture's Bandwidth and stability section is the pole of plain Miller compensation. With Cc on the cascode source the two high-frequency poles form a complex pair well above it, so the formula and an ngspice AC run of the two-stage macromodel differ by more than 10 %. The sizing of rr_opamp must take p2 and the gain margin from the cascoded-Miller transfer function instead. | formula 34.5 Mrad/s (5.49 MHz), macromodel 75.0 Mrad/s (11.94 MHz), 117 % higher |
