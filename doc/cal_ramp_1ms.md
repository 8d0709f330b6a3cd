# Cal bench through a 1 ms supply ramp

Made by make ramp_1ms at commit bcec48e: cal bench, tt, schematic. VDD
ramps from 0 to 1.8 V over 1 ms with RST_N tied to it, and the clock
runs from 0.5 ms. done_in_hold is 1 when CAL_DONE rose before VDD
reached 98 % of its final value. The figures are:

| Figure | Value |
|---|---|
| done_in_hold | 1 |
| offset_127_ua_hold | 0.0562185 |
