"""What signoff hands a command bench at a corner."""

import os
from pathlib import Path


def corner_inputs():
    """The corner's header, netlist and run folder, or None when signoff did not set them."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError:
        return None
