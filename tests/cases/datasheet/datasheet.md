# Datasheet

## Stored codes

<!-- stored codes: written by scripts/datasheet_table.py, do not edit -->
old table
<!-- end of stored codes -->

## After
