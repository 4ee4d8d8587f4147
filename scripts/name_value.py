# ----------------------------------------------------------------------
# name_value.py  reader of "name value" tables
# ----------------------------------------------------------------------
"""One "name value" pair a line, blank and '#' lines skipped, every name
known, given once and present, every value a number."""


def read_pairs(path, names, error, others=False):
    """With others, lines of names outside names are read and left out."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 or (words[0] not in names and not others):
                raise error(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                value = float(words[1])
            except ValueError:
                raise error(f"{path}:{number}: {words[1]!r} is not a number")
            if words[0] not in names:
                continue
            if words[0] in values:
                raise error(f"{path}:{number}: {words[0]} given twice")
            values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{path}: missing {', '.join(missing)}")
    return values
