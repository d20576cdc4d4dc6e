# ----------------------------------------------------------------------------
# kit.py   paths into the SG13G2 kit under PDK_ROOT
# ----------------------------------------------------------------------------

import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


def kit_path(*parts, environ=None):
    """PARTS inside the kit under $PDK_ROOT, or None where PDK_ROOT is unset.

    No folder is guessed for an unset PDK_ROOT, so every reader of the kit
    fails on it by name instead of reading another machine's layout.
    """
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "")
    if not root:
        return None
    return Path(root, KIT_NAME, *parts)
