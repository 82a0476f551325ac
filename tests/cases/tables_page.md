# Page

Text before.

<!-- results table start -->
old table
<!-- results table end -->

Text after.
