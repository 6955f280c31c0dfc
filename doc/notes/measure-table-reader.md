# Waveform table reader accepted two garbled tables

The known-answer tests of `spice::read_table` (tests/spice.test) feed it a ragged row, a field of asterisks, a missing file, an empty file, a header with no rows, a table with no header line and a table holding `nan`. The first version failed the first five as it must, but read the last two without an error.

- A table without a header line had its first row of numbers taken as the vector names. That row was lost, and repeated numbers collapsed into one dictionary key, so the case file with three columns came back with two.
- `nan` passed `string is double`, which was the only check on a field, and `inf` did the same.

Fix: the reader now refuses a header whose names are numbers or repeat, and takes a field only when it matches a plain decimal number with an optional exponent. Both cases now fail as they should, and they left tests/misses.
