# Datasheet for tests/yield.test

## Yield under mismatch at the worst corners

Text before the table.

<!-- yield: begin -->
The yield run has not been made yet.
<!-- yield: end -->

Text after the table.
