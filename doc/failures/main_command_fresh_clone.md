# The first command failed on a fresh clone

`make pa` depended only on the Python set-up, so on a fresh clone no GDS of the core existed and signoff stopped on the missing `build/gds/scpa_core.gds`. Its output went through `tee`, which hid signoff's exit status, and the plot step then ended in a traceback on the missing raw file. CI ran only `make test`, which builds the layout itself, so it never saw this. `make layout-png` also failed where `PYTHON_EXE` was unset.

`make pa` now builds the layout first and exits with signoff's own status before the plot, and `.ci/run` runs it before the test command. `make layout-png` takes the first of `PYTHON_EXE` and the Pythons on the path that has the `klayout` module, and says what to set where none has.
