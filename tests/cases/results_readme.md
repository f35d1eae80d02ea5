# Channel

Text before the results.

<!-- results start -->
An older table, to be replaced.
<!-- results end -->

Text after the results.
