"""Descriptions from TOML, through the same dataclasses and so the same checks."""

import re
import tomllib
from pathlib import Path

from .describe import PRIMITIVES, field_names


class DescriptionError(ValueError):
    pass


def garbled_key(text, error):
    """The key on the line where the TOML parser stopped, if that line has one."""
    found = re.search(r"at line (\d+)", str(error))
    lines = text.splitlines()
    if not found or int(found.group(1)) > len(lines):
        return ""
    key = re.match(r"\s*([A-Za-z0-9_-]+)\s*=", lines[int(found.group(1)) - 1])
    return f" key '{key.group(1)}':" if key else ""


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such description file") from None
    except IsADirectoryError:
        raise DescriptionError(f"{path}: a directory, not a description file") from None
    except OSError as error:
        raise DescriptionError(f"{path}: cannot read the description file: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise DescriptionError(f"{path}: not valid TOML: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}:{garbled_key(text, error)} not valid TOML: {error}") from None

    descriptions = []
    for table, entries in data.items():
        cls = PRIMITIVES.get(table)
        if cls is None:
            raise DescriptionError(f"{path}: key '{table}': unknown primitive, "
                                   f"expected one of {', '.join(sorted(PRIMITIVES))}")
        if not isinstance(entries, list):
            raise DescriptionError(f"{path}: key '{table}': write it as an array of tables, [[{table}]]")
        known = field_names(cls)
        for number, entry in enumerate(entries, 1):
            where = f"{path}: [[{table}]] {number}"
            if not isinstance(entry, dict):
                raise DescriptionError(f"{where}: key '{table}': {entry!r} is not a table")
            for key in entry:
                if key not in known:
                    raise DescriptionError(f"{where}: key '{key}': unknown, expected one of {', '.join(known)}")
            try:
                descriptions.append(cls(**entry))
            except TypeError as error:
                missing = [key for key in known if key not in entry and
                           cls.__dataclass_fields__[key].default is cls.__dataclass_fields__[key].default_factory]
                raise DescriptionError(f"{where}: key '{missing[0] if missing else '?'}': missing ({error})") from None
            except ValueError as error:
                key = str(error).split(" = ")[0].split(".")[-1]
                raise DescriptionError(f"{where}: key '{key}': {error}") from None
    if not descriptions:
        raise DescriptionError(f"{path}: describes no cell")
    refuse_twice([(path, description) for description in descriptions])
    return descriptions


def refuse_twice(placed):
    """Refuse a cell name that two (file, description) entries share, in one file or across files."""
    first = {}
    for path, description in placed:
        if description.name in first:
            earlier = first[description.name]
            where = "twice" if earlier == path else f"in {earlier} too"
            raise DescriptionError(f"{path}: key 'name': cell {description.name} is described {where}")
        first[description.name] = path


def read_files(paths):
    """Every description of one build, each cell name once across all the files."""
    placed = [(Path(path), description) for path in paths for description in read(path)]
    refuse_twice(placed)
    return [description for _, description in placed]
