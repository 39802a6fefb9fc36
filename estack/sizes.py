"""TOML and JSON reading."""

import json
import tomllib
from pathlib import Path


def read_toml(path, error_type):
    """A TOML file as a dict, or error_type naming the file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise error_type(f"{path}: can't be read ({error.strerror})") from None
    try:
        return tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError as error:
        raise error_type(f"{path}: not valid TOML (not UTF-8 at byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{path}: not valid TOML ({error})") from None


def read_json(path, error_type):
    """A JSON file's value, or error_type naming the file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise error_type(f"{path}: can't be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise error_type(f"{path}: not valid JSON (not UTF-8 at byte {error.start})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise error_type(f"{path}: not valid JSON ({error})") from None
