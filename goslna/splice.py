# ----------------------------------------------------------------------------
# splice.py    Generated tables into the datasheet
# ----------------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

from .datasheet import table

BEGIN = ".. begin generated {}"
END = ".. end generated {}"


class SpliceError(ValueError):
    """A document or a generated part that cannot be spliced."""


def csv_table(text, source):
    """A CSV file as a simple table; its '#' lines become the sentence below it."""
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    rows = list(csv.reader(line for line in text.splitlines() if line and not line.startswith("#")))
    if len(rows) < 2:
        raise SpliceError(f"{source} holds no table")
    if any(len(row) != len(rows[0]) for row in rows):
        raise SpliceError(f"{source}: rows of unequal length")
    note = " ".join(comments)
    lines = table(rows[0], rows[1:])
    if note:
        lines += ["", note[0].upper() + note[1:].rstrip(".") + "."]
    return "\n".join(lines)


def splice(document, parts):
    """Replace the text between each part's markers; each marker must be there once, in order."""
    for name, text in parts.items():
        begin, end = BEGIN.format(name), END.format(name)
        starts = [match.start() for match in re.finditer(rf"^{re.escape(begin)}$", document, re.MULTILINE)]
        stops = [match.start() for match in re.finditer(rf"^{re.escape(end)}$", document, re.MULTILINE)]
        if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
            raise SpliceError(f"the document needs one '{begin}' followed by one '{end}'")
        head = document[:starts[0] + len(begin)]
        document = head + "\n\n" + text.strip("\n") + "\n\n" + document[stops[0]:]
    return document


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m goslna.splice DOCUMENT NAME=FILE [NAME=FILE ...]", file=sys.stderr)
        return 2
    try:
        parts = {}
        for argument in argv[2:]:
            name, _, path = argument.partition("=")
            if not name or not path:
                raise SpliceError(f"not NAME=FILE: {argument}")
            text = Path(path).read_text()
            parts[name] = csv_table(text, path) if path.endswith(".csv") else text
        document = Path(argv[1]).read_text()
        result = splice(document, parts)
    except (SpliceError, OSError) as error:
        print(f"splice: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
