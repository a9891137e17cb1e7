"""A bench's search run on made-up trials, with the figures it prints."""

import re


def run(search, *arguments):
    """Exit status, figures, printed lines and complaints of search(*arguments, say, complain)."""
    lines, problems = [], []
    status = search(*arguments, lines.append, problems.append)
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            assert match[1] not in figures
            figures[match[1]] = float(match[2])
    return status, figures, lines, problems
