# Datasheet

The table of rows follows.

<!-- rows: begin -->
<!-- rows: end -->

Plots follow the table.
