# ---------------------------------------------------------------------------
# budget.py   VILMO-D error budget from the plan's figures
# ---------------------------------------------------------------------------
import math
import sys

# ---------------------------------------------------------------------------
# Plan figures
# ---------------------------------------------------------------------------
# VILMO Architecture, section 10.2: pfet_01v8 of 1 um at L = 0.25 um, gate at
# VSS, with (supply, current, V_DS) per corner.
CORNERS = {
    "ss": (1.70, 31.7e-6, 0.30),
    "tt": (1.80, 60.8e-6, 0.40),
    "ff": (1.95, 108.0e-6, 0.55),
}
COARSE_WIDTH       = 3.2
COARSE_UNITS       = 64
FINE_PER_COARSE    = 16
TRIODE_SLOPE       = 0.8
PERIOD             = 20e-9
DOMAIN_CAP         = 1e-9
VOUT               = 1.40
TAP                = 0.02
LOAD_LOW           = 0.1e-3
LOAD_HIGH          = 5e-3
EDGE               = 100e-9
FIRST_K            = 16
DELAY_SAMPLES      = 2
WAKE_CEILING_UNITS = 15

# Ground current terms, VILMO Architecture, section 10.2
DIVIDER_CURRENT    = 5e-6
COMPARATOR_CAP     = 30e-15
COMPARATORS        = 3
REGISTER_CAP       = 220e-15 / 25
LOCKOUT_BIAS       = 6e-6
GROUND_LIMIT       = 60e-6
CLOCK              = 50e6
LOGIC_SUPPLY       = 1.8

# Shutdown terms at ff, 85 C and 1.95 V, VILMO Architecture, section 10.2
ARRAY_LEAKAGE      = 14e-9
REGISTER_LEAKAGE   = 18e-9
SHUTDOWN_LIMIT     = 0.5e-6

# Register count of the synthesised controller (sky130_fd_sc_hd, tt)
REGISTERS          = 22

# Saturation of the unit at V_DS = VIN, from the loop model's tanh shape
SHAPE              = 0.59


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def coarse_current(corner):
    return COARSE_WIDTH * CORNERS[corner][1]


def conductance(load, vds):
    return TRIODE_SLOPE * load / vds


def limit_cycle(step_current, g):
    """Peak-to-peak limit cycle of a sign integrator damped by g."""
    return 4.0 / math.pi * step_current / g


def saturation_ratio(vin, vds):
    knee = vds / SHAPE
    return math.tanh(vin / knee) / math.tanh(vds / knee)


def droop(step_current, load_from, load_to, edge, period, cap, tap_voltage, delay, k):
    """Undershoot of a load ramp caught by K-unit steps after the tap fires.

    The domain integrates the deficit only, without the array's conductance,
    and the first step lands `delay` samples after the sample that sees the tap.
    """
    slope = (load_to - load_from) / edge
    dt = period / 200.0
    time = 0.0
    voltage = 0.0
    added = 0.0
    fired_at = None
    next_edge = period
    deepest = 0.0
    while True:
        load = min(slope * time, load_to - load_from)
        voltage -= (load - added) * dt / cap
        deepest = min(deepest, voltage)
        time += dt
        if time >= next_edge:
            if fired_at is None and -voltage > tap_voltage:
                fired_at = next_edge
            if fired_at is not None and next_edge >= fired_at + delay * period:
                if added < load_to - load_from or voltage < 0:
                    added += k * step_current
            next_edge += period
        if added >= load_to - load_from and voltage >= 0:
            return -deepest
        if time > edge + 1000 * period:
            return -deepest


def ground_current(registers):
    switched = LOGIC_SUPPLY * CLOCK
    return {
        "divider":     DIVIDER_CURRENT,
        "comparators": COMPARATORS * COMPARATOR_CAP * switched,
        "registers":   registers * REGISTER_CAP * switched,
        "lockout":     LOCKOUT_BIAS,
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main():
    out = sys.stdout.write
    for corner, (vin, unit, vds) in CORNERS.items():
        coarse = coarse_current(corner)
        out(f"I_C = {COARSE_WIDTH} x {unit * 1e6:.1f} uA = {coarse * 1e6:.1f} uA "
            f"({corner}, {vin:.2f} V, V_DS {vds:.2f} V)\n")
        out(f"I_C/16 = {coarse / FINE_PER_COARSE * 1e6:.2f} uA ({corner})\n")

    full = COARSE_UNITS * coarse_current("ss")
    out(f"array at ss = 64 x I_C = {full * 1e3:.2f} mA, against 6.25 mA\n")

    load_slew = (LOAD_HIGH - LOAD_LOW) / EDGE
    search_slew = FIRST_K * coarse_current("ss") / PERIOD
    out(f"K I_C / T = {search_slew * 1e-9 * 1e6:.1f} uA/ns against load slew "
        f"{load_slew * 1e-9 * 1e6:.1f} uA/ns, ratio {search_slew / load_slew:.2f}\n")

    for corner, (vin, unit, vds) in CORNERS.items():
        coarse = coarse_current(corner)
        for load in (LOAD_LOW, 1e-3, LOAD_HIGH):
            g = conductance(load, vds)
            out(f"limit cycle (4/pi) I_LSB/g, {corner}, {load * 1e3:g} mA: "
                f"coarse {limit_cycle(coarse, g) * 1e3:.1f} mV, "
                f"fine {limit_cycle(coarse / FINE_PER_COARSE, g) * 1e3:.2f} mV\n")

    for corner in CORNERS:
        estimate = droop(coarse_current(corner), LOAD_LOW, LOAD_HIGH, EDGE, PERIOD,
                         DOMAIN_CAP, TAP * VOUT, DELAY_SAMPLES, FIRST_K)
        out(f"droop, 0.1 to 5 mA, K = {FIRST_K}, {DELAY_SAMPLES} samples, {corner} = "
            f"{estimate * 1e3:.0f} mV, against 400 mV\n")

    vin, unit, vds = CORNERS["ff"]
    inrush = WAKE_CEILING_UNITS * coarse_current("ff") * saturation_ratio(vin, vds)
    out(f"wake inrush at ff = {WAKE_CEILING_UNITS} x I_C x {saturation_ratio(vin, vds):.2f} "
        f"= {inrush * 1e3:.2f} mA\n")

    terms = ground_current(REGISTERS)
    total = sum(terms.values())
    for name, value in terms.items():
        out(f"ground {name} = {value * 1e6:.2f} uA\n")
    out(f"ground total = {total * 1e6:.2f} uA, margin {(GROUND_LIMIT - total) * 1e6:.2f} uA "
        f"against 60 uA\n")

    ungated = REGISTERS * REGISTER_LEAKAGE
    out(f"shutdown array = {ARRAY_LEAKAGE * 1e9:.0f} nA, registers ungated = "
        f"{ungated * 1e9:.0f} nA, gated logic held at VSS by its header\n")
    out(f"shutdown with the header = {ARRAY_LEAKAGE * 1e9:.0f} nA plus the header's own "
        f"leakage, against {SHUTDOWN_LIMIT * 1e9:.0f} nA\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
