# Kit rule values

import json
import os
from functools import lru_cache
from pathlib import Path

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleFileError(RuntimeError):
    pass


def rule_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleFileError("PDK_ROOT is not set, so the kit's rule file cannot be found")
    path = Path(root, RULE_FILE)
    if not path.is_file():
        raise RuleFileError(f"the kit's rule file is missing: {path}")
    return path


@lru_cache(maxsize=None)
def rules():
    path = rule_path()
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleFileError(f"cannot read the kit's rule file {path}: {error}") from error
    if not isinstance(values, dict):
        raise RuleFileError(f"the kit's rule file {path} has no table of rules under drc_rules")
    return values


def rule(name):
    values = rules()
    if name not in values:
        raise RuleFileError(f"rule {name} is not in the kit's rule file")
    value = values[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleFileError(f"rule {name} has no number in the kit's rule file: {value!r}")
    return float(value)
