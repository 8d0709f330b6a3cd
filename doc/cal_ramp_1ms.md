# Cal bench through a 1 ms supply ramp

Made by make ramp_1ms at commit 57dd0e1: cal bench, tt, schematic. VDD
ramps from 0 to 1.8 V over 1 ms with RST_N tied to it, and the clock
runs from 0.5 ms. done_in_hold is 1 when CAL_DONE rose before VDD
reached 98 % of its final value. BIAS_OK releases calibration once
VDD passes the supply detector, below 1.62 V at the sign-off corners
(typical, slow and fast devices; supply bench), so on a ramp this slow
the search runs before VDD has reached 1.8 V and done_in_hold reads 1.
offset_127_ua_hold is the offset at code 127 after the ramp. The
figures are:

| Figure | Value |
|---|---|
| done_in_hold | 1 |
| offset_127_ua_hold | 0.0562146 |
