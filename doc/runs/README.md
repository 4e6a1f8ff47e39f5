# Recorded runs

Each folder holds the figures of one sign-off run, written by scripts/datasheet/record.py (make datasheet-record), and doc/datasheet.md is generated from the folder named in current. values.csv and table.md are the files spec/values.csv and spec/table.md that `signoff run signoff/raktia.toml` left, copied unchanged. core.csv is spec/values.csv of `signoff run signoff/core.toml`, schematic.csv joins spec/values.csv of the schematic runs (`signoff sim ... --schematic`), and printed.csv holds the figures that the model, logic and flow benches printed beyond the rows. run.toml names the runs and gives the drawn cells' areas.
