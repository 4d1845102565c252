# Datasheet

Text before.

<!-- results table: begin -->
old table
<!-- results table: end -->

Text after.
