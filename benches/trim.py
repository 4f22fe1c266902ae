# ------------------------------------------------------------------------------
# trim.py    tester trim at 3.3 V, 27 C and corner confirmation
# ------------------------------------------------------------------------------
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco_deck  # noqa: E402
from vco_deck import MID_CODE, TESTER  # noqa: E402
from kustun import leeson, spice, tester, waveform  # noqa: E402
from kustun.tester import SETTINGS, TARGET_AMPLITUDE, TARGET_READING  # noqa: E402
from kustun.errors import MeasurementError, SimulationError  # noqa: E402

# ---- confirmation points, below the supply
VCNT1_OFFSETS = (1.7, 1.0, 0.3)
OFFSET_FREQUENCY = 1e6
BAND_CENTRE = 2441.75e6

folder = Path(os.environ["SIGNOFF_DIR"])
corner = vco_deck.corner_condition()


# ---- tester reads
reads = {}


# Each code is simulated from its own settled DC point, which stands for a
# wait of at least CODE_WAIT. It is read over the 10 ns up to 110 ns after
# EN, sooner than ENABLE_WAIT (vco_deck, timing). A second read of a code
# (the fifth read usually is one) is the same simulation, so its first
# result is returned.
#
# The band and junction_supply runs trim at the tester's 3.3 V and 27 C on
# typical process, as the tt run does, and the crossing configuration's slow
# and fast corners read as ss_cold and ff_hot do, with the same netlist and
# a header that differs only in lines that every read sets again or that
# only this script reads. Their reads are therefore shared over every
# configuration of one sign-off: a read is keyed by the netlist, the header
# without those lines, the deck's own sources (vco_deck.py holds the read's
# settings) and the code, and the first run to need it simulates it under a
# lock while the others wait and take its result. A run whose header differs in
# anything else (process, passives, mismatch seed) has its own key.
# make signoff clears the store before the first configuration.
SHARED = vco_deck.ROOT / "build" / "shared_reads"
OWN_LINES = re.compile(r"^(\*.*|\.temp .*|\.param (vddd?|span|leeson) *=.*)$")
DECK_SOURCES = sorted([*vco_deck.ROOT.glob("spice/*.sp"), *vco_deck.ROOT.glob("kustun/*.py"),
                       vco_deck.ROOT / "benches" / "vco_deck.py", vco_deck.ROOT / "benches" / "divider_load.sp"])


HEADER_LINES = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
READ_BASE = hashlib.sha256()
READ_BASE.update(Path(os.environ["SIGNOFF_NETLIST"]).read_bytes())
READ_BASE.update("\n".join(line for line in HEADER_LINES if not OWN_LINES.match(line)).encode())
for source in DECK_SOURCES:
    READ_BASE.update(source.read_bytes())


def read_key(code):
    digest = READ_BASE.copy()
    digest.update(f" {code}".encode())
    return digest.hexdigest()[:24]


def shared_read(code):
    SHARED.mkdir(parents=True, exist_ok=True)
    key = read_key(code)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = SHARED / f"{key}.json"
        if record.exists():
            fields = json.loads(record.read_text())
            fields["condition"] = vco_deck.Condition(**fields["condition"])
            print(f"read_code{code:02d}: shared read {key}", file=sys.stderr)
            return vco_deck.Run(**fields)
        run = vco_deck.tester_read(folder, code)
        partial = record.with_suffix(".part")
        partial.write_text(json.dumps(dataclasses.asdict(run)))
        partial.rename(record)
        return run


def read(code, settings=SETTINGS):
    if code not in reads:
        reads[code] = shared_read(code)
    return reads[code].reading


result = tester.trim(read, TARGET_READING, SETTINGS)
chosen = result.code
neighbour = [code for code, _ in result.sequence[-2:] if code != chosen]
neighbour = neighbour[0] if neighbour else result.sequence[-1][0]
print(f"trim_code = {chosen}")
print(f"trim_reads = {result.reads}")
print(f"trim_out_of_range = {int(result.out_of_range)}")
for code, run in sorted(reads.items()):
    print(f"read_code{code:02d}_v = {run.reading:.5f}")

# ---- untrimmed spread and regime, from the tester's reads
if MID_CODE not in reads:
    read(MID_CODE)
untrimmed = reads[MID_CODE]
print(f"untrimmed_amp_v = {untrimmed.amplitude:.4f}")
a, b = reads[chosen], reads[neighbour]
amplitude_step = (b.amplitude - a.amplitude) / a.amplitude
current_step = (b.core_current - a.core_current) / a.core_current
if current_step == 0:
    raise SimulationError("trimmed code and its neighbour draw the same core current")
print(f"regime_ratio = {amplitude_step / current_step:.3f}")


# ---- confirmation at the corner's own supply and temperature
# A mismatch sample is judged on its amplitude at VDD - 1.0 V alone, so it
# skips the outer points and the tank-Q runs, and at the tester's supply and
# temperature its read of the chosen code is that confirmation. A corner
# whose params set span = 0 is judged there alone in the same way.
sample = bool(os.environ.get("SIGNOFF_SEED")) or float(os.environ.get("SIGNOFF_SPAN", "1")) == 0
offsets = (1.0,) if sample else VCNT1_OFFSETS
confirm = {}
if sample and corner == TESTER:
    confirm[1.0] = reads[chosen]


# No row reads the frequency at VDD - 1.0 V, so that point takes 8 ps. The
# Vcnt2 term's slope moves by under 3% with it. A read's step (12 ps then)
# moved it by about 7%, so the tester's read does not stand for it.
def confirmation(offset):
    step = vco_deck.COARSE_STEP if offset == 1.0 else vco_deck.FINE_STEP

    # An outer point whose tank has not settled by the end of its run is
    # left out, with every figure over the Vcnt1 span, so those rows fail as
    # missing while the amplitude error at VDD - 1.0 V is still judged. At
    # slow MOS, 3.0 V and 85 C the lowest Vcnt1 is still falling at 61 ns.
    def simulate():
        try:
            return vco_deck.transient(folder, f"confirm_{offset:.1f}", chosen, corner.vdd - offset, corner,
                                      step=step)
        except MeasurementError as error:
            if offset == 1.0:
                raise
            print(f"confirm_{offset:.1f}: {error}", file=sys.stderr)
            return None
    return simulate


pending = [offset for offset in offsets if offset not in confirm]
confirm.update(zip(pending, vco_deck.in_parallel([confirmation(offset) for offset in pending])))
unsettled = [offset for offset in offsets if confirm[offset] is None]
for offset in offsets:
    run = confirm[offset]
    if run is None:
        continue
    print(f"amp_vcnt1_m{offset * 10:02.0f}_v = {run.amplitude:.4f}")
    if run.frequency is None:
        # A dead confirmation point has no frequency or harmonics: the
        # figures that need it are left out, so their rows fail as missing.
        print(f"confirm_{offset:.1f}: no oscillation at Vcnt1 = {run.vcnt1:.2f} V", file=sys.stderr)
        continue
    print(f"freq_vcnt1_m{offset * 10:02.0f}_ghz = {run.frequency / 1e9:.5f}")
    print(f"hd3_vcnt1_m{offset * 10:02.0f}_dbc = {run.hd3:.2f}")

middle = confirm[1.0]
print(f"amp_error_pct = {100 * abs(middle.amplitude - TARGET_AMPLITUDE) / TARGET_AMPLITUDE:.2f}")
if sample or unsettled:
    sys.exit(0)

low, high = confirm[1.7], confirm[0.3]
print(f"amp_spread_low_pct = {100 * (low.amplitude / middle.amplitude - 1):.2f}")
print(f"amp_spread_high_pct = {100 * (high.amplitude / middle.amplitude - 1):.2f}")
# Each point's own Vcnt1 reverse-biases its junctions; the lowest Vcnt1 with
# its smaller swing is not always the worst.
print(f"junction_margin_v = {min(run.vcnt1 - run.tank_high for run in confirm.values()):.4f}")
dead = any(run.frequency is None for run in confirm.values())
if not dead:
    print(f"hd3_dbc = {max(run.hd3 for run in confirm.values()):.2f}")
if low.frequency is not None:
    print(f"f_low_ghz = {low.frequency / 1e9:.5f}")
if high.frequency is not None:
    print(f"f_high_ghz = {high.frequency / 1e9:.5f}")
if dead:
    sys.exit(0)
centre = 0.5 * (low.frequency + high.frequency)
print(f"tuning_pct = {100 * (high.frequency - low.frequency) / centre:.3f}")
print(f"band_offset_mhz = {(centre - BAND_CENTRE) / 1e6:.2f}")

# The band and junction_supply rows run typical process at other supplies
# and temperatures, and judge only the figures above, so those runs skip
# the Leeson estimate, as does a corner whose params set leeson = 0.
if (os.environ.get("SIGNOFF_PROCESS") == "tt" and corner != TESTER) or os.environ.get("SIGNOFF_LEESON") == "0":
    sys.exit(0)


# ---- Leeson estimate at each confirmation point
def tank_run(offset):
    return lambda: vco_deck.open_loop(folder, f"noise_{offset:.1f}", chosen, confirm[offset].vcnt1, corner)


# Steepest df/dVcnt1 stands for df/dVCM, since the junctions see Vcnt1 - VCM.
sensitivity = max(abs(middle.frequency - low.frequency) / 0.7, abs(high.frequency - middle.frequency) / 0.7)
worst = None
for offset, (tank, noise) in zip(VCNT1_OFFSETS, vco_deck.in_parallel([tank_run(offset) for offset in VCNT1_OFFSETS])):
    run = confirm[offset]
    # The density includes the tank's own 4kT/Rp, so F = 1 + Sn Rp / 4kT
    # for the devices' share Sn is the whole density times Rp / 4kT.
    kelvin = leeson.kelvin(corner.temp)
    factor = noise.tank_density * tank.rp / (4 * leeson.BOLTZMANN * kelvin)
    estimate = leeson.leeson(OFFSET_FREQUENCY, run.frequency, run.amplitude, tank.rp, tank.ql,
                             factor, kelvin)
    control = leeson.control_noise(OFFSET_FREQUENCY, sensitivity, noise.ct_density)
    total = leeson.power_sum(estimate, control)
    tag = f"m{offset * 10:02.0f}"
    print(f"rp_{tag}_ohm = {tank.rp:.1f}")
    print(f"ql_{tag} = {tank.ql:.2f}")
    print(f"noise_factor_{tag} = {factor:.3f}")
    print(f"pn_leeson_{tag}_dbc = {estimate:.2f}")
    print(f"pn_vcnt2_{tag}_dbc = {control:.2f}")
    print(f"pn_sum_{tag}_dbc = {total:.2f}")
    if worst is None or estimate > worst[0]:
        worst = (estimate, control, total)
print(f"ct_noise_nv = {noise.ct_density * 1e9:.3f}")
print(f"kvcm_mhz_per_v = {sensitivity / 1e6:.1f}")
print(f"pn_dbc = {worst[0]:.2f}")
print(f"pn_vcnt2_dbc = {worst[1]:.2f}")
print(f"pn_total_dbc = {worst[2]:.2f}")
