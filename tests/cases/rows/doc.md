# Rows

<!-- rows: written by doc/rows.py from signoff's spec/table.md of both runs; do not edit -->
old table
<!-- end of rows -->

After the table.
