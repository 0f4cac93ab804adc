# mastrel

A line above.

## Results

<!-- results begin -->
old table
<!-- results end -->

The text after.
