"""Bench for the bias block."""

import numpy as np

from esparl import measure
from esparl.blocks import standalone
from esparl.spice import junction

CODES = 32
MID_CODE = 16
PIN_DROP = 0.9
SWING_LOW = 0.5
SWING_TEST_LOW = 0.6
SWING_HEADROOM = 0.4


# measurements

def sunk_currents(codes, probe_currents):
    """Currents sunk by the block for codes 0 to 31, from the probes holding its pins.

    A probe source from the pin to VSS reports a negative current when the block sinks,
    so the sign is flipped and a current of the wrong sign is refused.
    """
    codes = np.asarray(codes, dtype=float)
    probe_currents = np.asarray(probe_currents, dtype=float)
    if codes.shape != probe_currents.shape or codes.ndim != 1:
        raise measure.MeasureError("codes and currents differ in shape")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(probe_currents))):
        raise measure.MeasureError("the sweep holds a NaN or an infinity")
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6) or not np.array_equal(rounded, np.arange(CODES)):
        raise measure.MeasureError(f"expected the codes 0 to {CODES - 1} once each, in order")
    sunk = -probe_currents
    if np.any(sunk <= 0):
        raise measure.MeasureError("a pin sources current instead of sinking it")
    return sunk


def code_errors_pct(sunk, unit):
    """Deviation of each code's current from unit x (code + 1), in percent."""
    sunk = np.asarray(sunk, dtype=float)
    if unit <= 0:
        raise measure.MeasureError("the unit current must be positive")
    ideal = unit * (np.arange(sunk.size) + 1)
    return 100 * (sunk / ideal - 1)


def ratio_errors_pct(numerator, denominator, target):
    """Deviation of numerator / denominator from the target ratio, in percent, case by case."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if numerator.shape != denominator.shape or numerator.size == 0:
        raise measure.MeasureError("the two current lists differ in length or are empty")
    if np.any(denominator <= 0) or np.any(numerator <= 0):
        raise measure.MeasureError("a ratio needs two positive currents")
    return 100 * (numerator / denominator / target - 1)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no cases to choose from")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a case is not a finite number")
    return float(values[np.argmax(np.abs(values))])


def swing_change_pct(voltage, sunk, low, high, nominal):
    """Change of the sunk current from low to high pin voltage, in percent of the nominal current."""
    voltage, sunk = measure._check(voltage, sunk)
    if np.any(np.diff(voltage) <= 0):
        raise measure.MeasureError("the pin voltage must rise through the sweep")
    if not (voltage[0] <= low < high <= voltage[-1]):
        raise measure.MeasureError(f"the sweep {voltage[0]:.3g}..{voltage[-1]:.3g} V does not cover "
                                   f"{low:.3g}..{high:.3g} V")
    if nominal <= 0:
        raise measure.MeasureError("the nominal current must be positive")
    return float(100 * (np.interp(high, voltage, sunk) - np.interp(low, voltage, sunk)) / nominal)


# benches

def instance(name, code, ipd, ifd, supply="VDDA", ground="VSS", enable=None, pins=None,
             iref_ua=None):
    """One bias block fed from the IREF pin current, for the next stages' benches. The code
    pins are tied to the rails for a fixed code, or given as five nodes in pins. IREF is the
    corner's unless iref_ua is given."""
    if pins is not None:
        if len(pins) != 5:
            raise ValueError("pins must name ICP0 to ICP4")
        bits = " ".join(pins)
    elif 0 <= code < CODES:
        bits = " ".join(supply if code >> bit & 1 else ground for bit in range(5))
    else:
        raise ValueError(f"ICP code {code} is outside 0..{CODES - 1}")
    enable = enable or supply
    amps = "{iref_ua*1u}" if iref_ua is None else f"{iref_ua * 1e-6:.6g}"
    return (f"* bench source: IREF into the pin\n"
            f"i{name}_iref {supply} {name}_iref {amps}\n"
            f"x{name} {name}_iref {enable} {bits} {ipd} {ifd} {supply} {ground} bias\n"
            f"cw_{name}_ipd {ipd} {ground} 5f\ncw_{name}_ifd {ifd} {ground} 5f\n")


def bits_from_code(node="code"):
    """ICP pins driven by kit inverter pairs from bits decoded out of a swept code voltage."""
    lines = []
    for bit in range(5):
        # Round first so a code of 2.9999999 V still reads as 3.
        level = (f"floor((v({node})+0.5)/{2 ** bit}) - 2*floor((v({node})+0.5)/{2 ** (bit + 1)})")
        lines.append(f"bbit{bit} bit{bit} 0 v={{vdd}}*({level})")
        lines.append(f"xdrv{bit} bit{bit} icp{bit} vdrv 0 bias_tb_driver")
    return lines


DRIVER = f"""
.subckt bias_tb_driver in out vdd vss
rsrc in a 1k
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction(0.42)}
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {junction(0.84)}
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junction(0.42)}
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {junction(0.84)}
.ends bias_tb_driver
"""


def held_pins_circuit(code, ipd_volts, ifd_volts):
    lines = [DRIVER,
             "vdd vdda 0 {vdd}",
             "vdrv vdrv 0 {vdd}",
             "iref vdda iref {iref_ua*1u}",
             f"vcode code 0 {code}",
             "ven en_src 0 {vdd}",
             "xdrven en_src en vdrv 0 bias_tb_driver",
             f"vpd ipd 0 {ipd_volts}",
             f"vfd ifd 0 {ifd_volts}"]
    lines += bits_from_code()
    lines.append("xbias iref en icp0 icp1 icp2 icp3 icp4 ipd ifd vdda 0 bias")
    return "\n".join(lines)


def loaded_circuit(code):
    """The block between its real neighbours, pd and fd, held idle with LOOP_EN low."""
    lines = [DRIVER,
             "vdd vdd 0 {vdd}",
             "vdrv vdrv 0 {vdd}",
             "vpin vdd vdda 0",
             "vref vdd iref_top 0",
             "iref iref_top iref {iref_ua*1u}",
             f"vcode code 0 {code}",
             "ven en_src 0 {vdd}",
             "xdrven en_src en vdrv 0 bias_tb_driver",
             "vlpd ipd_load ipd 0",
             "vlfd ifd_load ifd 0",
             "vfilter filter 0 {vdd/2}",
             "vlow low 0 0",
             "cw_ipd ipd_load 0 5f",
             "cw_ifd ifd_load 0 5f",
             "xpd low low low low ipd_load filter vdd vdrv 0 pd",
             "xfd low low low low ifd_load phok filter vdd vdrv 0 fd"]
    lines += bits_from_code()
    lines.append("xbias iref en icp0 icp1 icp2 icp3 icp4 ipd ifd vdda 0 bias")
    return "\n".join(lines)


def run(bench, **given):
    vdd = bench.vdd
    unit = bench.corner.iref_ua * 1e-6 / 10
    held = vdd - PIN_DROP
    figures = {}

    # every code, pins held
    waves = bench.run("bias_codes", held_pins_circuit(0, held, held),
                      f"dc vcode 0 {CODES - 1} 1", ["v(code)", "i(vpd)", "i(vfd)"])
    ipd = sunk_currents(waves["v(code)"], waves["i(vpd)"])
    ifd = sunk_currents(waves["v(code)"], waves["i(vfd)"])
    figures["bias_icp_error_pct"] = worst_magnitude(code_errors_pct(ipd, unit))
    figures["bias_fd_ratio"] = float(ifd[MID_CODE] / ipd[MID_CODE])
    figures["bias_fd_ratio_error_pct"] = worst_magnitude(ratio_errors_pct(ifd, ipd, 2.0))
    figures["_ipd_a"] = [float(x) for x in ipd]
    figures["_ifd_a"] = [float(x) for x in ifd]
    if given.get("codes_only"):
        # the model reads the converter currents at every code and nothing else
        return figures

    # output swing at mid code
    top = vdd - SWING_HEADROOM
    waves = bench.run("bias_swing", held_pins_circuit(MID_CODE, held, held),
                      f"dc vpd {SWING_LOW} {top + 0.005:.4f} 0.01", ["v(ipd)", "i(vpd)"])
    voltage = waves["v(ipd)"]
    sunk = -waves["i(vpd)"]
    nominal = unit * (MID_CODE + 1)
    figures["bias_compliance_pct"] = swing_change_pct(voltage, sunk, SWING_TEST_LOW, top, nominal)
    inside = (voltage >= SWING_LOW - 1e-9) & (voltage <= top + 1e-9)
    figures["bias_swing_error_pct"] = worst_magnitude(100 * (sunk[inside] / nominal - 1))

    # EN low and high at mid and top code, between the real pd and fd
    waves = bench.run("bias_supply", loaded_circuit(MID_CODE),
                      f"dc ven 0 {vdd} {vdd} vcode {MID_CODE} {CODES - 1} {CODES - 1 - MID_CODE}",
                      ["v(en)", "v(code)", "i(vref)", "i(vpin)", "i(vlpd)", "i(vlfd)", "v(ipd)", "v(ifd)"])
    enable, code = waves["v(en)"], waves["v(code)"]
    if enable.size != 4 or not (np.all(enable[0::2] < 0.1 * vdd) and np.all(enable[1::2] > 0.9 * vdd)):
        raise measure.MeasureError("the supply run did not alternate EN low and high")
    if not np.allclose(code, [MID_CODE, MID_CODE, CODES - 1, CODES - 1], atol=1e-6):
        raise measure.MeasureError("the supply run did not step the mid and top codes")
    # The IREF source is outside the block, and with EN low the pin pull-down sinks it.
    off = [sum(abs(waves[probe][point]) for probe in ("i(vpin)", "i(vlpd)", "i(vlfd)")) for point in (0, 2)]
    figures["bias_off_na"] = float(max(off) * 1e9)
    # The DAC currents come from VDDA through the pd's and fd's own mirrors, and those blocks'
    # benches count them, so the bias is charged with IREF and its own supply pin only.
    drawn = sum(abs(waves[probe][1]) for probe in ("i(vref)", "i(vpin)"))
    figures["bias_power_mw"] = float(vdd * drawn * 1e3)
    figures["bias_sunk_ua"] = float(sum(abs(waves[probe][1]) for probe in ("i(vlpd)", "i(vlfd)")) * 1e6)
    loaded = []
    for point in (1, 3):
        ideal = unit * (round(code[point]) + 1)
        loaded.append(100 * (waves["i(vlpd)"][point] / ideal - 1))
        loaded.append(100 * (waves["i(vlfd)"][point] / (2 * ideal) - 1))
    figures["bias_loaded_error_pct"] = worst_magnitude(loaded)
    figures["bias_ipd_loaded_v"] = [float(waves["v(ipd)"][point]) for point in (1, 3)]
    figures["bias_ifd_loaded_v"] = [float(waves["v(ifd)"][point]) for point in (1, 3)]
    return figures


if __name__ == "__main__":
    standalone(run)
