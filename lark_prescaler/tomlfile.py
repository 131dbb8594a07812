"""Read a TOML input of the project: a missing or garbled file is the
caller's error, with one wording everywhere."""
import tomllib
from pathlib import Path


def load(path, what: str, error) -> dict:
    """The parsed file; `error(message)` is raised when it is missing or is not TOML."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise error(f"{what} {path} is not valid TOML: {exc}") from exc
