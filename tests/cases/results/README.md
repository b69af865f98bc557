# Results

Text before the block.

<!-- The block below is written by doc/results_table.py (make table) from the last sign-off run. Edit the generator, not the block. -->
an old table
<!-- End of the block written by doc/results_table.py. -->

Text after the block.
