# hakea-retain

hakea-retain is a 256-bit semi-static SRAM hard macro. Its main figure is
retention leakage per bit.

The array holds 16 rows of 16 cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock, rising edge, 50 MHz |
| TRIM[3:0] | in | underdrive code |
| VRET | supply | 0.75 to 0.85 V |

TRIM must be static while `READY` is high.

## Tools

Nothing here.
