"""Block figures at one corner: what the characterisation measures and the model reads."""

import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

UI = 62.5e-12
CODES = 64
SLICERS = 4


class FiguresError(Exception):
    pass


@dataclass
class BlockFigures:
    """Figures of the transistor blocks at one corner, in SI units.

    Times of the receive clock path count from t = 0, the instant at which a data edge
    launched at a UI boundary crosses its mid level at the receive pad. Sampling time
    sampling[s, c] of slicer s (I, Q, Ib, Qb) at delay code c lies in [0, 4 UI).
    """
    corner: str
    vdd: float
    temp: float
    rscale: float
    cscale: float

    # transmitter: pad voltage into tx_load_ohms for one edge launched at t = 0
    tx_time: np.ndarray
    tx_rise: np.ndarray
    tx_fall: np.ndarray
    tx_load_ohms: float
    tx_ohms: float

    # receiver
    dac: np.ndarray                  # DAC output at every code, V
    slicer_offset: float             # nominal slicer on its own DAC, V
    slicer_sigma: float              # mismatch sigma of the offset, V
    slicer_noise: float              # input-referred rms noise, V
    slicer_aperture: float           # sampling instant after the clock's vdd/2 crossing, s
    slicer_input_farads: float

    # receive clock path
    sampling: np.ndarray             # (4, 64) sampling time of each slicer at each delay code, s
    delay: np.ndarray                # (64,) delay of the deskew line alone, s
    clock_slope: float               # slope of the clock at its receive pad crossing, V/s

    sources: dict = field(default_factory=dict)   # how each figure was obtained
    cpu_seconds: float = 0.0

    def check(self):
        """Raise FiguresError on a figure of the wrong shape or outside physical sense."""
        arrays = {"tx_rise": self.tx_rise, "tx_fall": self.tx_fall}
        for name, values in arrays.items():
            if np.shape(values) != np.shape(self.tx_time):
                raise FiguresError(f"{name} does not match tx_time")
        if np.shape(self.dac) != (CODES,):
            raise FiguresError(f"dac holds {np.size(self.dac)} codes, {CODES} expected")
        if np.shape(self.sampling) != (SLICERS, CODES):
            raise FiguresError(f"sampling is {np.shape(self.sampling)}, {(SLICERS, CODES)} expected")
        if np.shape(self.delay) != (CODES,):
            raise FiguresError(f"delay holds {np.size(self.delay)} codes, {CODES} expected")
        every = [self.vdd, self.tx_load_ohms, self.tx_ohms, self.slicer_sigma, self.slicer_noise,
                 self.clock_slope, self.slicer_input_farads]
        if not all(np.isfinite(every)) or min(every) <= 0:
            raise FiguresError("a supply, impedance, sigma, noise or slope is not positive")
        for name in ("tx_time", "tx_rise", "tx_fall", "dac", "sampling", "delay"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise FiguresError(f"{name} holds values that are not finite")
        if np.any(self.sampling < 0) or np.any(self.sampling >= 4 * UI):
            raise FiguresError("a sampling time lies outside [0, 4 UI)")
        return self

    def to_json(self):
        data = asdict(self)
        for key, value in data.items():
            if isinstance(value, np.ndarray):
                data[key] = value.tolist()
        return json.dumps(data, indent=1)

    def save(self, path):
        Path(path).write_text(self.to_json() + "\n")


ARRAYS = {"tx_time", "tx_rise", "tx_fall", "dac", "sampling", "delay"}


def load(path):
    """Block figures from a JSON file written by BlockFigures.save."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FiguresError(f"{path}: {error}") from error
    names = {f.name for f in fields(BlockFigures)}
    required = {f.name for f in fields(BlockFigures) if f.name not in ("sources", "cpu_seconds")}
    missing = required - set(data)
    if missing:
        raise FiguresError(f"{path}: missing {', '.join(sorted(missing))}")
    unknown = set(data) - names
    if unknown:
        raise FiguresError(f"{path}: unknown {', '.join(sorted(unknown))}")
    for key in ARRAYS:
        data[key] = np.asarray(data[key], dtype=float)
    try:
        return BlockFigures(**data).check()
    except (TypeError, ValueError) as error:
        raise FiguresError(f"{path}: {error}") from error
