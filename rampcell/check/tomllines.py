"""Line numbers in TOML files"""

import re
import tomllib

HEADER = re.compile(r"\s*\[\s*([\w.-]+)\s*\]")
KEY = re.compile(r'\s*"?([\w -]+?)"?\s*=')
DECODE_LINE = re.compile(r"\s*\(at line (\d+), column \d+\)$")


def decoded(path, content, error):
    """The TOML table of a file's text; the error class given names the line that tomllib stopped at."""
    try:
        return tomllib.loads(content)
    except tomllib.TOMLDecodeError as fault:
        message = str(fault)
        found = DECODE_LINE.search(message)
        line = int(found[1]) if found else max(1, len(content.splitlines()))
        raise error(f"{path}:{line}: {DECODE_LINE.sub('', message)}") from None


def places(content):
    """({(table, key): line}, {table: line}) of a TOML text's plain keys and table headers."""
    keys, headers, table = {}, {}, ""
    for line, text in enumerate(content.splitlines(), start=1):
        header = HEADER.match(text)
        if header:
            table = header[1]
            headers.setdefault(table, line)
            continue
        key = KEY.match(text)
        if key:
            keys.setdefault((table, key[1].strip()), line)
    return keys, headers
