# Test library

## Cells

### burail_test_1

A register described for the datasheet tests, with `A` stored at each CLK rise.

| Port | Direction | Function |
|---|---|---|
| A | input | data |
| CLK | input | captures on the rising edge |
| Y | output | A at the last CLK rise, or Q0 \| Q1 |
| VPWR, VGND | supply | power and ground rails |

| Phase | CLK | Y |
|---|---|---|
| Hold | 0 | holds |
| Capture | rise | takes A |

| Device | W (um) |
|---|---|
| P1 | 0.42 |

## Building
