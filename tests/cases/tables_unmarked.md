# Page

<!-- results table start -->
old table without its end marker
