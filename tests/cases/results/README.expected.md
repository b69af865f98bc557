# Results

Text before the block.

<!-- The block below is written by doc/results_table.py (make table) from the last sign-off run. Edit the generator, not the block. -->
| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| inductance at 100 MHz | zin | -75 to -25 nH | -52.7 | -63.7 | -47.7 | met, core extracted |
| inductance, 2 mismatch samples | zin | -75 to -25 nH | -57.8 to -50.1 |  | -50.8 to -45.8 | met, core extracted |
| power-on, 100 us ramp | por_100us | at most 2 us | 5.83 | 0.00 | 13.36 | missed at tt and ff_hot, pending, core extracted |
| noise at 100 MHz | noise | at most 5 nV/rtHz | 8.34 |  |  | missed, stretch, core extracted |
| mismatch sigma of L over its mean | zin | at most 5% | 4.1 |  |  | met, stretch, core extracted |
| inductance at 100 MHz on the core alone (odenic_core) | zin | -75 to -25 nH | -52.7 | -63.7 | -47.7 | met, core extracted |

The project adds rows of its own in the same run. Each shows its worst figure over the corners
and the settings it runs at, the one with the least margin to its limit.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| L with the pad and REF at 1.17 V and 1.43 V | -75 to -25 nH | -64.1 | ss_cold, pad 1.43 V | met, core extracted |
| supply current, largest deviation over 3.07 to 3.6 V | at most 1% | 9.67 | ff_hot, pad 1.43 V | missed, pending, core extracted |
| L with REF 20 mV off the pad | -75 to -25 nH | -66.1 | ss_cold, REF +20 mV | met, core extracted |
<!-- End of the block written by doc/results_table.py. -->

Text after the block.
