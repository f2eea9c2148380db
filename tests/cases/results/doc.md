# demo

Rows of the specification.

<!-- results: demo/spec -->
| Row | Worst |
|---|---|
| swing | 0.1 V |
<!-- end results -->

Rows of the project.

<!-- results: demo/project -->
<!-- end results -->

Text after the tables.
