# integ1 layout: the extracted settling row is not counted

`signoff sim signoff/integ1.toml settle` read 0.00042 %, 0.032 % and 0.00065 % at tt, ss and ff on the extracted integ1, but the clean-clone run of `signoff run signoff/integ1.toml` on commit 539487b failed the row with "bias, clkgen, ladder, integ2 has no layout yet; met on the schematic". For a configuration of kind analog the row counts only where every block of its bench is laid out, and benches/settle.sp takes the phases from the clock generator, the bias from the bias cell, vcm and vcmi from the ladder and its load from integ2, all as schematics. DRC, LVS, the extraction and the planted layout fault passed in the same run.

The fix is a settle deck for the drawn block that holds integ1 alone: the phases from bench sources with the clock generator's edge times and real edges, the bias from a kit mirror, vcm and vcmi from the ladder's fourteen kit resistors, and the next stage as its C1 and summing capacitors. Not written yet, so the row stands in signoff/pending.
