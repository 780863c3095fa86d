..  ----------------------------------------------------------------------
..  sizing.rst    Sizing tool outputs, ahead of the tool itself
..  ----------------------------------------------------------------------

========================
elmsense Sizing Outputs
========================

1. Sizes file
=============

The schematic and the layout of ``sa_latch`` read their device sizes only from ``design/sa_latch/sa_latch.sizes.tcl``, which is committed. Today the file holds the sizes of candidate iso6 of the topology choice. The sizing tool under ``sizing/`` is not written yet, and ``release1:tool:sizing`` stands in ``signoff/pending`` until it is.

2. Search with unmet rows
=========================

When the search finds a point that meets every binding row with its margin, the tool writes the sizes file, marked as generated. When no point does, the tool still leaves the block buildable. It keeps the committed sizes file, writes the best point it found to ``build/sizing/best.sizes.tcl`` with each missed row and its best figure in its header, names the same rows on its output and exits non-zero. A designer can then commit the best point as the sizes file, keep the missed rows in ``signoff/pending`` with their figures, and sign off every other row on the extracted layout. The case stands in ``signoff/pending`` as ``release1:tool:sizing:unmet_rows`` until the tool and its test exist.
