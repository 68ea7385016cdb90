# ==============================================================================
# budget.py    Power budget of the front end at the real rail
# ==============================================================================
"""Where the available RF power goes, from the antenna to the always-on domain.

Usage: python3 -m leprect.budget [PRF_DBM]

The rectifier term follows "High Data-Rate, Battery-Free, Active
Millimeter-Wave Identification Technologies", section 3.3: the input
capacitance sums the gate capacitance of the on and the off devices of every
stage (equations 3.3 and 3.4), and the reverse current of the off devices is
the subthreshold current at zero gate drive (equation 3.6).
"""

import dataclasses
import math
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- constants

EPSILON_OX = 3.9 * 8.854e-12       # F/m
TOX = 4.148e-9                     # m, 1.8 V gate oxide of the kit's models
COX = EPSILON_OX / TOX             # F/m^2
THERMAL_VOLTAGE = 0.02585          # V at 300 K
ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str                      # "n" or "p"
    width: float                   # um
    length: float                  # um


@dataclasses.dataclass(frozen=True)
class Rectifier:
    stages: int
    devices: tuple                 # every switch of every stage
    bottom_plate: float            # F, coupling capacitors' bottom plates seen at the input
    diffusion_length: float = 0.04e-6     # m, L_diff of equation 3.4
    # I_so W/L of equation 3.6 per square, at Vgs = 0 and |Vds| = 0.6 V, typical,
    # from the sizing tables of nfet_01v8_lvt and pfet_01v8 at L = 0.15 um
    leakage_per_square: dict = dataclasses.field(default_factory=lambda: {"n": 1.6e-13, "p": 4.8e-13})
    lambda_sub: float = 0.1        # 1/V

    def cgs_on(self, device):
        return 2 / 3 * COX * device.width * 1e-6 * device.length * 1e-6

    def cgs_off(self, device):
        return COX * device.width * 1e-6 * self.diffusion_length

    def input_capacitance(self):
        """Equation 3.3: half the switches are on and half off in either half-cycle."""
        gates = sum(0.5 * (self.cgs_on(device) + self.cgs_off(device)) for device in self.devices)
        return gates + self.bottom_plate

    def reverse_current(self, device, vds):
        """Equation 3.6 for one off device."""
        squares = device.width / device.length
        return (self.leakage_per_square[device.kind] * squares * (1 - math.exp(-vds / THERMAL_VOLTAGE))
                * (1 + self.lambda_sub * vds))

    def leakage_power(self, v_rail):
        """The off half of the switches hold back one stage's voltage each for half a cycle."""
        v_stage = v_rail / self.stages
        return sum(0.5 * self.reverse_current(device, v_stage) * v_stage for device in self.devices)


def read_rectifier(path=ROOT / "cells/rect.spice", bottom_plate=None):
    """The switches of the rect cell, read from its netlist."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+rect\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{path} has no .subckt rect")
    devices = []
    for line in body[1].split("\n"):
        line = re.sub(r"\s\$.*", "", line)
        match = re.match(r"(?i)^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\w*\s+(.*)", line)
        if not match:
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", match[6]))
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}: a switch without w and l: {line.strip()}")
        devices += [Device(match[5], float(values["w"]), float(values["l"]))] * int(float(values.get("m", 1)))
    if not devices:
        raise ValueError(f"{path}: no switch found in rect")
    if bottom_plate is None:
        # Bottom plates hang from rfp and rfn to vss, so across the input they
        # add in series: a quarter of their sum on a balanced layout.
        capacitors = re.findall(r"(?im)^c\S*\s+\S+\s+\S+\s+([\d.]+)f\b.*bottom", body[1])
        bottom_plate = sum(float(value) for value in capacitors) * 1e-15 / 4
    count = sum(device.kind == "n" for device in devices) // 2
    return Rectifier(stages=max(count, 1), devices=tuple(devices), bottom_plate=bottom_plate)


# ---------------------------------------------------------------- the budget

@dataclasses.dataclass(frozen=True)
class Conditions:
    prf_dbm: float = 0.0
    freq: float = 2.4e9
    source_resistance: float = 100.0        # ohm differential
    input_resistance: float = 1160.0        # ohm differential, rectifier at 0 dBm, pce bench at tt
    inductor_q: float = 15.0
    rail_current_at_design: float = 336e-6  # A into the held rail, pce bench at tt
    design_rail: float = 1.45               # V
    output_resistance: float = 13.3e3       # ohm, pce bench at 1.40 and 1.50 V, tt
    limiter_rail: float = 1.60              # V
    quiescent: float = 6e-6                 # A
    load: float = 100e-6                    # A
    vout: float = 1.2                       # V


def available_power(prf_dbm):
    return 1e-3 * 10 ** (prf_dbm / 10)


def match_loss(conditions, rectifier):
    """Loss of a lumped L-match whose series inductors carry the loaded Q.

    When the rectifier's own capacitance exceeds the shunt susceptance that
    the match needs, a shunt inductor tunes out the excess and adds its loss.
    """
    ratio = conditions.input_resistance / conditions.source_resistance
    if ratio <= 1:
        raise ValueError("the rectifier's input resistance must exceed the source's for an L-match")
    loaded_q = math.sqrt(ratio - 1)
    omega = 2 * math.pi * conditions.freq
    needed = loaded_q / conditions.input_resistance
    excess = max(0.0, omega * rectifier.input_capacitance() - needed)
    series = loaded_q / conditions.inductor_q
    shunt = excess * conditions.input_resistance / conditions.inductor_q
    return loaded_q, (series + shunt) / (1 + series + shunt)


def rail_current(conditions, rail):
    """The rectifier's output as a Thevenin line through its design point, scaled with the input power."""
    scale = available_power(conditions.prf_dbm) / available_power(0.0)
    return conditions.rail_current_at_design * scale - (rail - conditions.design_rail) / conditions.output_resistance


def real_rail(conditions):
    """The rail where the rectifier's output meets the draw, or the limiter's clamp."""
    draw = conditions.load + conditions.quiescent
    rail = conditions.design_rail + rail_current(conditions, conditions.design_rail) * conditions.output_resistance \
        - draw * conditions.output_resistance
    return min(rail, conditions.limiter_rail)


def split(conditions=Conditions(), rectifier=None):
    """{term: watts}. The terms add up to the available power."""
    rectifier = rectifier or read_rectifier()
    available = available_power(conditions.prf_dbm)
    _, loss_share = match_loss(conditions, rectifier)
    into_rectifier = available * (1 - loss_share)
    rail = real_rail(conditions)
    current = rail_current(conditions, rail)
    if current <= 0:
        raise ValueError(f"the rectifier delivers no current at {rail:.3f} V")
    into_rail = current * rail
    leakage = rectifier.leakage_power(rail)
    conduction = into_rectifier - into_rail - leakage
    if conduction < 0:
        raise ValueError("the rectifier would deliver more than it receives: its design point and input disagree")
    draw = conditions.load + conditions.quiescent
    if current < draw:
        raise ValueError(f"{current * 1e6:.1f} uA from the rectifier can't carry {draw * 1e6:.1f} uA")
    terms = {
        "match loss": available * loss_share,
        "rectifier reverse leakage": leakage,
        "rectifier conduction and coupling": conduction,
        "shunted by the limiter": (current - draw) * rail,
        "quiescent": conditions.quiescent * rail,
        "dropout": conditions.load * (rail - conditions.vout),
        "delivered": conditions.load * conditions.vout,
    }
    return terms


def required_pce(prf_dbm, current, rail):
    """PCE, of available power, that puts the current into the rail."""
    return current * rail / available_power(prf_dbm)


def report(prf_dbm=0.0):
    conditions = dataclasses.replace(Conditions(), prf_dbm=prf_dbm)
    rectifier = read_rectifier()
    terms = split(conditions, rectifier)
    available = available_power(prf_dbm)
    lines = [f"available {available * 1e6:8.1f} uW at {prf_dbm:g} dBm",
             f"rectifier input capacitance {rectifier.input_capacitance() * 1e15:.1f} fF",
             f"real rail {real_rail(conditions):.3f} V"]
    lines += [f"{name:36s} {watts * 1e6:8.1f} uW {100 * watts / available:6.1f} %" for name, watts in terms.items()]
    lines.append(f"{'sum':36s} {sum(terms.values()) * 1e6:8.1f} uW")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report(float(sys.argv[1]) if len(sys.argv) > 1 else 0.0))
