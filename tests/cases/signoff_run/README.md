A sign-off run folder written here by hand for the tests of the document generators
(`tests/test_results_table.py`, `tests/test_plots.py`). It has the layout that `signoff run
signoff/rx.toml` leaves in `build/signoff/rx` (`report.json`, `spec/values.csv` and
`spec/BENCH/CORNER/command.log`), and its figures are typed to give known answers. It is no record
of a run.
