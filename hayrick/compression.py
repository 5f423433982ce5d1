import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice, trim

SOURCE_OHM = 50.0
CHAIN_EMF_V = 632.456e-6
CHAIN_LEVELS_DBM = (-60, -40, -30, -25, -20, -17, -14, -11)
IF_LEVELS_A = (0.05e-6, 0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6, 1.2e-6, 1.5e-6, 2.0e-6, 2.5e-6, 3.2e-6, 4e-6)
CHAIN_JOBS = 4


def emf_of_dbm(dbm):
    """EMF amplitude of a sine that makes dbm available from the 50 ohm source."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def dbm_of_emf(emf):
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)


def crossing(points, drop_db=1.0):
    """The input at which a gain first falls drop_db below its value at the smallest input.

    points: (input, gain) with rising inputs and positive gains; the crossing is interpolated
    linearly in dB of gain against dB of input.
    """
    if len(points) < 2 or any(gain <= 0 or level <= 0 for level, gain in points):
        raise spice.DataError(f"a compression curve needs two positive points: {points}")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise spice.DataError("the compression curve's inputs do not rise")
    target = 20 * math.log10(points[0][1]) - drop_db
    for (x1, g1), (x2, g2) in zip(points, points[1:]):
        d1, d2 = 20 * math.log10(g1) - target, 20 * math.log10(g2) - target
        if d1 > 0 >= d2:
            share = d1 / (d1 - d2)
            return 10 ** ((20 * math.log10(x1) + share * 20 * math.log10(x2 / x1)) / 20)
    raise spice.DataError(f"the gain does not fall {drop_db} dB within the inputs run")


def amplitude_at(points, at):
    """An output amplitude at one input, linear in dB between the two neighbouring points."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 <= at <= x2:
            share = math.log(at / x1) / math.log(x2 / x1)
            return math.exp(math.log(y1) + share * math.log(y2 / y1))
    raise spice.DataError(f"{at:g} lies outside the inputs run")


# IF TRANSIENT
def if_levels(template, folder, setting):
    """(i_d, first-stage amplitude, output amplitude) at each IF level, in one ngspice run."""
    _, control = spice.split_deck(template)
    commands = []
    for level in IF_LEVELS_A:
        commands += [f"alterparam level={level:.6e}", "reset", *control.splitlines(), "destroy all"]
    log = spice.run(spice.write_deck(template, folder, commands, setting, own_control=False), folder)
    found = spice.figures(log)
    rows = {name: [float(value) for key, value in found if key == name]
            for name in ("level_id_a", "level_first_v", "level_out_v")}
    if any(len(values) != len(IF_LEVELS_A) for values in rows.values()):
        raise spice.DataError("the IF run did not print every level")
    return list(zip(rows["level_id_a"], rows["level_first_v"], rows["level_out_v"]))


# CHAIN AT THE TEST IF
def chain_level(template, folder, code, dbm):
    """Conversion in mS and the first stage's differential amplitude at 20 MHz at one source level.

    The chain deck prints its conversion per the EMF of -60 dBm, so it is scaled to the EMF run.
    """
    emf = emf_of_dbm(dbm)
    name = f"chain_{'m' if dbm < 0 else 'p'}{abs(dbm)}dbm"
    deck = spice.write_deck(template, folder, first_swing_commands(),
                            [f"alterparam emf={emf:.6e}", *trim.code_commands(code)], name=name)
    found = dict(spice.figures(spice.run(deck, folder)))
    try:
        return float(found["conversion_ms"]) * CHAIN_EMF_V / emf, float(found["first_swing_v"])
    except KeyError as missing:
        raise spice.DataError(f"the chain at {dbm} dBm printed no {missing}") from None


def first_swing_commands():
    return ["let first = v(first_ip) - v(first_in)",
            "let cf = first * cos(2 * pi * 20e6 * time)", "let sf = first * sin(2 * pi * 20e6 * time)",
            "meas tran cfirst integ cf from=60n to=110n", "meas tran sfirst integ sf from=60n to=110n",
            "let first_swing_v = 2 * sqrt(cfirst^2 + sfirst^2) / 50n", 'echo "first_swing_v = $&first_swing_v"']


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m hayrick.compression TRIM IF_TRANSIENT CHAIN")
    trim_template, if_template, chain_template = arguments
    folder = spice.environment_path("SIGNOFF_DIR")
    try:
        _, result, setting = trim.trimmed(trim_template, folder)
        levels = if_levels(if_template, folder, setting)
        with ThreadPoolExecutor(CHAIN_JOBS) as pool:
            chain = list(pool.map(lambda dbm: chain_level(chain_template, folder, result.code, dbm), CHAIN_LEVELS_DBM))

        conversion_s = chain[0][0] / 1000
        total = [(current, out / current) for current, _, out in levels]
        first = [(current, swing / current) for current, swing, _ in levels]
        stage = [(swing, out / swing) for _, swing, out in levels]
        inband_id = crossing(total)
        inband_dbm = dbm_of_emf(inband_id / conversion_s)
        first_id = crossing(first)
        stage_input_v = crossing(stage)
        swing_at_inband = amplitude_at([(current, swing) for current, swing, _ in levels], inband_id)

        emfs = [emf_of_dbm(dbm) for dbm in CHAIN_LEVELS_DBM]
        chain_emf = crossing([(emf, conversion) for emf, (conversion, _) in zip(emfs, chain)])
        chain_swing = amplitude_at([(emf, swing) for emf, (_, swing) in zip(emfs, chain)], chain_emf)
    except (spice.DataError, spice.SimulationError) as error:
        raise SystemExit(f"compression: {error}") from None

    print(f"code = {result.code}")
    print("chain at the 20 MHz test IF (whole chain on transistors)")
    for dbm, (conversion, swing) in zip(CHAIN_LEVELS_DBM, chain):
        print(f"chain {dbm} dBm conversion {conversion:.5f} mS first-stage swing {swing * 1000:.2f} mV")
    print(f"chain_p1db_dbm = {dbm_of_emf(chain_emf):.2f}")
    print(f"chain_first_swing_v = {chain_swing:.4f}")
    print("baseband and second-order stage at 2 MHz, referred to the source through the chain's conversion")
    for current, swing, out in levels:
        print(f"if {current * 1e6:.4f} uA first {swing:.4f} V output {out:.4f} V")
    print(f"inband_p1db_dbm = {inband_dbm:.2f}")
    print(f"inband_p1db_id_ua = {inband_id * 1e6:.4f}")
    print(f"first_p1db_dbm = {dbm_of_emf(first_id / conversion_s):.2f}")
    print(f"first_swing_at_p1db_v = {swing_at_inband:.4f}")
    print(f"stage_input_p1db_v = {stage_input_v:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
