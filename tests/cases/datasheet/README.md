# Project

Prose above the table.

<!-- results-begin -->
| Old | table |
|---|---|
<!-- results-end -->

Prose below the table.
