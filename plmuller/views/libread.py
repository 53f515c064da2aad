from pathlib import Path

from liberty.parser import parse_liberty


def word(value):
    # an attribute's text without its quotes
    return str(getattr(value, "value", value)).strip().strip('"')


def named(groups, name):
    for group in groups:
        if group.args and word(group.args[0]) == name:
            return group
    return None


def read(path, error):
    # the parsed library, or error (an exception class) with one line of reason
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as reason:
        raise error(f"cannot read the Liberty {path}: {reason.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as reason:
        # the parser raises grammar errors of several classes; any of them leaves the file unusable
        lines = str(reason).strip().splitlines()
        raise error(f"cannot parse the Liberty {path}: {lines[0] if lines else type(reason).__name__}") from None
