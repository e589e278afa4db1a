from dataclasses import dataclass

from gila.errors import GilaError


@dataclass(frozen=True)
class Kind:
    name: str  # short name, as the fits and the equations call it
    model: str  # the kit's subcircuit
    polarity: str  # "n" or "p"
    oxide: str  # "thin" or "thick"
    width_min: float  # um, a finger
    length_min: float  # um
    vdd: float  # V, the supply that it works from
    layer: str  # Magic's device type for the gate area
    diffusion: float  # um, drain and source length along the channel as Magic's generator draws them

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0


# THE KIT'S DEVICES
# The thick devices run at 3.3 V; their shortest model bin starts at L = 0.5 um.
# The generator stretches the finger pitch of thin gates shorter than 0.185 um, so a thin device of two or
# more such fingers is drawn with 0.31 um ends and 0.33 um between fingers. Its junctions still take 0.29 um
# and come out up to 12 % small.
KINDS = (
    Kind("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", "thin", 0.42, 0.15, 1.8, "nmos", 0.29),
    Kind("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", "thin", 0.42, 0.15, 1.8, "pmos", 0.29),
    Kind("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "n", "thick", 0.42, 0.5, 3.3, "mvnmos", 0.29),
    Kind("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p", "thick", 0.42, 0.5, 3.3, "mvpmos", 0.29),
)
BY_NAME = {kind.name: kind for kind in KINDS}
BY_MODEL = {kind.model: kind for kind in KINDS}


def kind(name):
    """A device by its short name."""
    if name not in BY_NAME:
        raise GilaError(f"unknown device {name!r}; known: {', '.join(BY_NAME)}")
    return BY_NAME[name]


def of_model(model):
    """A device by the kit's model name."""
    if model not in BY_MODEL:
        raise GilaError(f"unknown model {model!r}; known: {', '.join(BY_MODEL)}")
    return BY_MODEL[model]


def find(polarity, oxide):
    """The device of a polarity and oxide class."""
    for item in KINDS:
        if item.polarity == polarity and item.oxide == oxide:
            return item
    raise GilaError(f"no {oxide}-oxide {polarity}-channel device")
