"""Text records: the data lines of a file, blanks and comments skipped."""


def data_lines(path, inline_comments=False):
    """(line number, stripped text) of each data line; '#' starts a comment line, and with
    inline_comments also ends the data of any line."""
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.split("#", 1)[0].strip() if inline_comments else line.strip()
            if not text or text.startswith("#"):
                continue
            yield lineno, text
