"""Corner figures for the loop model"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 50e6
T_REF = 1 / F_REF
BANDS = 8
TAPS = ("low", "mid", "high")
NOMINAL_VDD = 1.8

# Ladder taps of the bias cell at tt
NOMINAL_TAPS = {"vlow": 0.598, "vmid": 0.807, "vhigh": 1.076}
NOMINAL_FILTER = {"r1": 14.0e3, "c1": 22.8e-12, "c2": 1.52e-12, "r1b": 14.0e3}

# Pump range where the block meets its matching target
PUMP_WINDOW = (0.55, 1.15)

# Step of the resampled ring curves
GRID_STEP = 1e-3

# Legs of a delivered-charge figure, and the boosted pump's charge of an aligned pair
DELIVERED_LEGS = ("up", "dn", "boost_up", "boost_dn")
NORMAL_LEGS = ("up", "dn")
BOOST_OFFSET = "boost_offset_c"

# Largest aligned boosted pair's charge that a corner may hold, to catch a figure in the wrong unit
BOOST_OFFSET_LIMIT_C = 1e-12


class CornerError(ValueError):
    """Corner figures that are missing, garbled or out of range."""


# Checks

def _number(where, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{where} is not a number: {value!r}")
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise CornerError(f"{where} is not finite: {value}")
    if value < 0 or (positive and value == 0):
        raise CornerError(f"{where} must be {'positive' if positive else 'non-negative'}, got {value}")
    return value


def _vector(where, values, length=None, positive=False):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise CornerError(f"{where} is not a list")
    array = np.array([_number(f"{where}[{i}]", value, positive) for i, value in enumerate(values)])
    if length is not None and array.size != length:
        raise CornerError(f"{where} holds {array.size} values, {length} expected")
    return array


def _increasing(where, values):
    array = _vector(where, values)
    if array.size < 2:
        raise CornerError(f"{where} holds {array.size} values, 2 needed")
    if np.any(np.diff(array) <= 0):
        raise CornerError(f"{where} does not increase strictly")
    return array


def _field(data, key, where):
    if not isinstance(data, dict):
        raise CornerError(f"{where} is not an object")
    if key not in data:
        raise CornerError(f"{where} has no key {key!r}")
    return data[key]


def _delivered_entry(where, legs):
    """Fractions of one code, either the normal legs alone or every leg with the boosted offset."""
    boosted = isinstance(legs, dict) and any(key.startswith("boost") for key in legs)
    if boosted and sorted(legs) == sorted(DELIVERED_LEGS):
        raise CornerError(f"{where} has boost legs but no {BOOST_OFFSET}, the charge of an aligned boosted pair "
                          f"in coulombs")
    if not isinstance(legs, dict) or (boosted and sorted(legs) != sorted(DELIVERED_LEGS + (BOOST_OFFSET,))) or (
            not boosted and sorted(legs) != sorted(NORMAL_LEGS)):
        raise CornerError(f"{where} must hold exactly {', '.join(NORMAL_LEGS)}, or "
                          f"{', '.join(DELIVERED_LEGS)} and {BOOST_OFFSET} (the charge of an aligned boosted pair "
                          f"in coulombs)")
    entry = {}
    for leg in legs:
        if leg == BOOST_OFFSET:
            continue
        fraction = _number(f"{where}.{leg}", legs[leg], positive=True)
        if fraction > 1.2:
            raise CornerError(f"{where}.{leg} must lie between 0 and 1.2, got {fraction}")
        entry[leg] = fraction
    if boosted:
        offset = legs[BOOST_OFFSET]
        if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise CornerError(f"{where}.{BOOST_OFFSET} is not a finite charge in coulombs: {offset!r}")
        if abs(offset) > BOOST_OFFSET_LIMIT_C:
            raise CornerError(f"{where}.{BOOST_OFFSET} must lie within {BOOST_OFFSET_LIMIT_C:g} C, got {offset:g}")
        entry[BOOST_OFFSET] = float(offset)
    return entry


# Ring curve

class Curve:
    """One band's frequency against vctrl, resampled on a fine grid."""

    def __init__(self, vctrl, freq_hz):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.freq_hz = np.asarray(freq_hz, dtype=float)
        shape = PchipInterpolator(self.vctrl, self.freq_hz)
        slope = shape.derivative()

        # Extend past the measured ends along the end slopes
        # The ring's frequency is floored at zero, so a falling extension stops the ring.
        low, high = self.vctrl[0], self.vctrl[-1]
        self.grid = np.arange(-0.5, 2.5 + GRID_STEP / 2, GRID_STEP)
        inside = (self.grid >= low) & (self.grid <= high)
        values = np.empty_like(self.grid)
        values[inside] = shape(self.grid[inside])
        below = self.grid < low
        above = self.grid > high
        values[below] = self.freq_hz[0] + float(slope(low)) * (self.grid[below] - low)
        values[above] = self.freq_hz[-1] + float(slope(high)) * (self.grid[above] - high)
        self.values = np.maximum(values, 0.0)
        self._shape = shape
        self._slope = slope

    def __call__(self, vctrl):
        return np.interp(vctrl, self.grid, self.values)

    def slope(self, vctrl):
        """Local gain in Hz/V, taken from the monotone cubic inside the measured range."""
        vctrl = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        return self._slope(vctrl)

    def voltage(self, freq_hz):
        """First vctrl where the curve reaches freq_hz, or None outside the measured range."""
        rising = np.flatnonzero((self.freq_hz[:-1] <= freq_hz) & (self.freq_hz[1:] >= freq_hz))
        if rising.size == 0:
            return None
        low, high = self.vctrl[rising[0]], self.vctrl[rising[0] + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._shape(middle) < freq_hz:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))


# Corner

class Corner:
    """Block figures of one corner, as the blocks bench writes them."""

    def __init__(self, name, vdd, taps, bands, pump, filter_values, restart_lag_s=0.0,
                 process=None, temp=None, generated_by=None):
        self.name = name
        self.vdd = vdd
        self.taps = dict(taps)
        self.curves = {band: Curve(vctrl, freq) for band, (vctrl, freq) in bands.items()}
        pump = dict(pump)
        self.delivered = {int(code): dict(legs) for code, legs in pump.pop("delivered", {}).items()}
        self.pump = {key: np.asarray(value, dtype=float) for key, value in pump.items()}
        self.filter = dict(filter_values)
        self.restart_lag_s = restart_lag_s
        self.process = process
        self.temp = temp
        self.generated_by = generated_by

    # Loading

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise CornerError(f"cannot read corner file {path}: {error.strerror or error}") from error
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise CornerError(f"{path} is not valid JSON: {error}") from error
        try:
            return cls.from_dict(data)
        except CornerError as error:
            raise CornerError(f"{path}: {error}") from error

    @classmethod
    def from_dict(cls, data):
        vdd = _number("vdd", _field(data, "vdd", "corner"), positive=True)

        # Read the taps
        taps_data = _field(data, "taps", "corner")
        taps = {key: _number(f"taps.{key}", _field(taps_data, key, "taps"), positive=True)
                for key in ("vlow", "vmid", "vhigh")}
        if not taps["vlow"] < taps["vmid"] < taps["vhigh"]:
            raise CornerError(f"taps must rise from vlow to vhigh, got {taps}")

        # Read the band curves
        band_list = _field(data, "bands", "corner")
        if not isinstance(band_list, list) or len(band_list) != BANDS:
            raise CornerError(f"bands must be a list of {BANDS} entries")
        bands = {}
        for index, entry in enumerate(band_list):
            where = f"bands[{index}]"
            band = _field(entry, "band", where)
            if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS or band in bands:
                raise CornerError(f"{where}.band must be a distinct integer 0 to {BANDS - 1}, got {band!r}")
            vctrl = _increasing(f"{where}.vctrl", _field(entry, "vctrl", where))
            freq = _vector(f"{where}.freq_hz", _field(entry, "freq_hz", where), len(vctrl), positive=True)
            bands[band] = (vctrl, freq)

        # Read the pump table
        pump_data = _field(data, "pump", "corner")
        vctrl = _increasing("pump.vctrl", _field(pump_data, "vctrl", "pump"))
        trims = _vector("pump.trim", _field(pump_data, "trim", "pump"), positive=True)
        if trims.size == 0 or np.any(np.diff(trims) <= 0) or np.any(trims != np.round(trims)):
            raise CornerError(f"pump.trim must hold rising integer codes, got {trims.tolist()}")
        pump = {"vctrl": vctrl, "trim": trims}
        for key in ("up_a", "dn_a", "boost_up_a", "boost_dn_a"):
            rows = _field(pump_data, key, "pump")
            if not isinstance(rows, list) or len(rows) != trims.size:
                raise CornerError(f"pump.{key} must hold one row per trim ({trims.size})")
            pump[key] = np.array([_vector(f"pump.{key}[{i}]", row, vctrl.size) for i, row in enumerate(rows)])

        # Read the delivered charge near lock, one entry per simulated code
        delivered = pump_data.get("delivered", {})
        if not isinstance(delivered, dict):
            raise CornerError("pump.delivered is not an object")
        pump["delivered"] = {}
        for code, legs in delivered.items():
            where = f"pump.delivered[{code!r}]"
            if not (isinstance(code, str) and code.isdigit() and int(code) in trims):
                raise CornerError(f"{where}: the key must be a trim code of pump.trim")
            pump["delivered"][int(code)] = _delivered_entry(where, legs)

        # Read the filter and the divider's restart lag
        filter_data = _field(data, "filter", "corner")
        filter_values = {key: _number(f"filter.{key}", _field(filter_data, key, "filter"), positive=True)
                         for key in ("r1", "c1", "c2", "r1b")}
        restart_lag = _number("restart_lag_s", _field(data, "restart_lag_s", "corner"))
        if restart_lag >= T_REF:
            raise CornerError(f"restart_lag_s must be under one reference period, got {restart_lag}")

        return cls(str(data.get("corner", "unnamed")), vdd, taps, bands, pump, filter_values, restart_lag,
                   process=data.get("process"), temp=data.get("temp"), generated_by=data.get("generated_by"))

    @classmethod
    def from_figures(cls, taps, vctrl, freq_hz, up_a, dn_a, boost_up_a=None, boost_dn_a=None, r1=14.0e3,
                     c1=22.8e-12, c2=1.52e-12, r1b=None, band=0, trim=16, vdd=NOMINAL_VDD,
                     restart_lag_s=0.0, name="figures", pump_window=None, delivered=None):
        """Build a corner from the few figures that the loop bench measures.

        taps is a dict of vlow, vmid and vhigh. The pump currents are single values at the given trim. They are
        held flat over pump_window (by default the pump's matched range scaled with vdd) and fall to zero
        towards the rails outside it. The boost legs default to three times the normal ones. delivered gives the
        fractions of DELIVERED_LEGS and the boosted offset at that trim, and the pump delivers its whole current
        with no offset when it is None.
        """
        scale = vdd / NOMINAL_VDD
        if pump_window is None:
            pump_window = (PUMP_WINDOW[0] * scale, PUMP_WINDOW[1] * scale)
        boost_up_a = 3 * up_a if boost_up_a is None else boost_up_a
        boost_dn_a = 3 * dn_a if boost_dn_a is None else boost_dn_a
        data = {
            "corner": name, "vdd": vdd, "taps": taps,
            "bands": [{"band": b, "vctrl": list(vctrl), "freq_hz": list(freq_hz)} for b in range(BANDS)],
            "pump": {"vctrl": list(pump_window), "trim": [trim],
                     "up_a": [[up_a] * 2], "dn_a": [[dn_a] * 2],
                     "boost_up_a": [[boost_up_a] * 2], "boost_dn_a": [[boost_dn_a] * 2],
                     "delivered": {str(trim): delivered or dict(dict.fromkeys(DELIVERED_LEGS, 1.0),
                                                                **{BOOST_OFFSET: 0.0})}},
            "filter": {"r1": r1, "c1": c1, "c2": c2, "r1b": r1 if r1b is None else r1b},
            "restart_lag_s": restart_lag_s,
        }
        corner = cls.from_dict(data)
        corner.curves = {band: corner.curves[band]}
        return corner

    # Figures

    def tap(self, name):
        key = name if name.startswith("v") else f"v{name}"
        if key not in self.taps:
            raise CornerError(f"no tap {name!r}, expected one of {', '.join(TAPS)}")
        return self.taps[key]

    def curve(self, band):
        if band not in self.curves:
            raise CornerError(f"corner {self.name} has no curve for band {band}")
        return self.curves[band]

    def delivered_at(self, trim):
        """Fractions of the static current that the pump delivers near lock at one code, never from another."""
        if trim not in self.delivered:
            measured = ", ".join(map(str, sorted(self.delivered))) or "none"
            raise CornerError(f"corner {self.name} has no delivered pump figure at trim code {trim} "
                              f"(measured codes: {measured})")
        return self.delivered[trim]

    def near_lock_current(self, trim, vctrl):
        """UP and DN charge delivered near lock per second of lead, at the code's own figures."""
        fractions = self.delivered_at(trim)
        up, dn = self.pump_current(trim, vctrl)
        return up * fractions["up"], dn * fractions["dn"]

    def pulse_current(self, trim, vctrl, boost=False):
        """UP and DN currents during a pulse: the static currents scaled by the charge delivered per unit of lead.

        A code with no figure of its own takes the mean fractions of the measured codes. Only the time-domain
        loop does that, for codes that a perturbed ring makes the logic pick, and near_lock_current never does.
        """
        prefix = "boost_" if boost else ""
        fractions = self._fractions(trim, (prefix + "up", prefix + "dn"))
        up, dn = self.pump_current(trim, vctrl, boost)
        return up * fractions[prefix + "up"], dn * fractions[prefix + "dn"]

    def boost_offset(self, trim):
        """Charge of an aligned boosted pair into the filter in coulombs, taken as pulse_current takes fractions."""
        return self._fractions(trim, (BOOST_OFFSET,))[BOOST_OFFSET]

    def _fractions(self, trim, keys):
        """The code's own figures, or for a code with none the mean of the measured codes that hold the keys."""
        if trim in self.delivered:
            entry = self.delivered[trim]
            if any(key not in entry for key in keys):
                raise CornerError(f"corner {self.name} has no boosted pump figure at trim code {trim}")
            return entry
        entries = [legs for legs in self.delivered.values() if all(key in legs for key in keys)]
        if not entries:
            raise CornerError(f"corner {self.name} holds no delivered pump figures with {', '.join(keys)}")
        return {key: float(np.mean([legs[key] for legs in entries])) for key in keys}

    def pump_current(self, trim, vctrl, boost=False):
        """UP and DN static currents in amps at a simulated trim code and vctrl, boost legs added when boost is set.

        Past the measured vctrl range, UP falls linearly to zero at vdd and DN to zero at 0 V, and each holds its
        end value on the other side.
        """
        up = self._leg("up_a", trim, vctrl)
        dn = self._leg("dn_a", trim, vctrl)
        if boost:
            up = up + self._leg("boost_up_a", trim, vctrl)
            dn = dn + self._leg("boost_dn_a", trim, vctrl)
        return up, dn

    def _leg(self, key, trim, vctrl):
        rows = np.flatnonzero(self.pump["trim"] == trim)
        if rows.size != 1:
            raise CornerError(f"corner {self.name} has no pump figure at trim code {trim} "
                              f"(simulated codes: {', '.join(str(int(code)) for code in self.pump['trim'])})")
        per_code = self.pump[key][rows[0]]
        points = self.pump["vctrl"]
        vctrl = np.asarray(vctrl, dtype=float)
        current = np.interp(vctrl, points, per_code)

        # Taper to the rail on the side where the leg runs out of headroom
        if key.endswith("up_a"):
            edge, rail = points[-1], self.vdd
            fraction = np.clip((rail - vctrl) / (rail - edge), 0.0, 1.0) if rail > edge else 0.0
            current = np.where(vctrl > edge, current * fraction, current)
        else:
            edge = points[0]
            fraction = np.clip(vctrl / edge, 0.0, 1.0) if edge > 0 else 0.0
            current = np.where(vctrl < edge, current * fraction, current)
        return current if current.ndim else float(current)

    def to_dict(self):
        """The corner in the JSON form that load reads, for bands that it holds."""
        return {
            "corner": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
            "taps": self.taps,
            "bands": [{"band": b, "vctrl": c.vctrl.tolist(), "freq_hz": c.freq_hz.tolist()}
                      for b, c in sorted(self.curves.items())],
            "pump": dict({key: value.tolist() for key, value in self.pump.items()},
                         delivered={str(code): legs for code, legs in sorted(self.delivered.items())}),
            "filter": self.filter,
            "restart_lag_s": self.restart_lag_s,
        }
