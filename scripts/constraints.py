"""Controller constraint figures"""

import re

# Datasheet input timing, set once each in the controller's SDC
NAMES = ("input_setup", "input_hold")
NUMBER = r"(?:[0-9]+(?:\.[0-9]+)?|\.[0-9]+)"


class ConstraintError(Exception):
    pass


def input_timing(text):
    """input_setup and input_hold in ns, each set once on a line of its own."""
    values = {}
    for name in NAMES:
        lines = re.findall(rf"(?m)^[ \t]*set[ \t]+{name}\b.*$", text)
        if not lines:
            raise ConstraintError(f"the constraints set no {name}")
        if len(lines) > 1:
            raise ConstraintError(f"the constraints set {name} {len(lines)} times")
        match = re.fullmatch(rf"set {name} ({NUMBER})[ \t]*", lines[0])
        if not match:
            raise ConstraintError(f"the constraints have a garbled {name}: {lines[0]!r},"
                                  f" expected 'set {name} <ns>'")
        values[name] = float(match[1])
    return values["input_setup"], values["input_hold"]
