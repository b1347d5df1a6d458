import sys

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BEGIN = "<!-- rows: written by doc/rows.py from signoff's spec/table.md of both runs; do not edit -->"
END = "<!-- end of rows -->"


class Garbled(Exception):
    pass


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# The rows of one spec/table.md, in its order: {row: {column: text}}
def table(path):
    with open(path) as source:
        lines = [line for line in source.read().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != HEADER:
        raise Garbled("%s is not signoff's spec table (header %r)" % (path, lines[0] if lines else ""))
    if set(cells(lines[1])) != {"---"}:
        raise Garbled("%s has no rule under its header" % path)
    rows = {}
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(HEADER):
            raise Garbled("%s: a row of %d columns: %s" % (path, len(values), line))
        row = dict(zip(HEADER, values))
        if row["Row"] in rows:
            raise Garbled("%s: row %r twice" % (path, row["Row"]))
        rows[row["Row"]] = row
    return rows


def figure(row):
    if not row["Worst"]:
        return "not measured"
    return "%s %s" % (row["Worst"], row["Unit"]) if row["Unit"] else row["Worst"]


# One line a row of the extracted run, beside the same row of the schematic
# run. A row that only a layout has (the area) has no schematic figure; any
# other row must be in both.
def merge(schematic, extracted):
    lines = [
        "| row | limit | schematic | where | extracted | where | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, row in extracted.items():
        if name in schematic:
            before = schematic[name]
            if before["Limit"] != row["Limit"]:
                raise Garbled("row %r has limit %r on the schematic and %r extracted" % (name, before["Limit"], row["Limit"]))
            left = [figure(before), before["Where"]]
        elif "bounding box" in row["Where"]:
            left = ["", ""]
        elif not row["Worst"]:
            left = ["not measured", ""]
        else:
            raise Garbled("row %r is in the extracted run only" % name)
        unit = " " + row["Unit"] if row["Unit"] else ""
        lines.append("| %s | %s%s | %s | %s | %s | %s | %s |" % (
            name, row["Limit"], unit, left[0], left[1], figure(row), row["Where"], row["Status"]))
    missing = [name for name in schematic if name not in extracted]
    if missing:
        raise Garbled("rows on the schematic only: %s" % ", ".join(missing))
    return lines


def main(schematic, extracted, doc):
    try:
        lines = merge(table(schematic), table(extracted))
        with open(doc) as source:
            text = source.read()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise Garbled("%s does not hold one pair of row markers" % doc)
    except (OSError, Garbled) as error:
        sys.exit("doc/rows.py: %s" % error)
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    with open(doc, "w") as out:
        out.write(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: doc/rows.py SCHEMATIC_TABLE EXTRACTED_TABLE DOC")
    main(*sys.argv[1:])
