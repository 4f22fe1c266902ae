# ------------------------------------------------------------------------------
# device_voltages.py    writes the function bench's device-voltage includes
# ------------------------------------------------------------------------------
"""Writes benches/function_nodes.inc and benches/function_devices.inc.

Every MOS device of the six blocks, except the DAC's level shifters and
inverters, gets the largest magnitude over the run of each pair of its four
terminals. The function bench includes the first file before its own control
block (the saved nodes) and the second after it (the check), and prints the
worst pair as vmax_device_v, and the worst of the enable switches, whose gates
swing rail to rail, as vmax_enable_v, each with the device's name on a line of
its own. A node that the circuit lacks stops the run with an ngspice error.

Run `python3 benches/device_voltages.py` after any change to the blocks'
netlists; `python3 benches/device_voltages.py build/generated` writes the same
files elsewhere, for the sign-off's comparison with the committed ones.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kustun.netlist import logical_lines  # noqa: E402

NODES_FILE = "function_nodes.inc"
DEVICES_FILE = "function_devices.inc"

BLOCKS = ("kustun_dac", "kustun_follower", "kustun_pair", "kustun_varactor", "kustun_buffer", "kustun_detector")
EXCLUDED_SECTION = "*---- level shifters"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# pins of kustun_vco as the bench connects them
TOP = {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "VCNT1": "vcnt1", "TRIM0": "trim0", "TRIM1": "trim1",
       "TRIM2": "trim2", "TRIM3": "trim3", "EN": "en", "OUTP": "outp", "OUTN": "outn", "DET": "det",
       "REP": "rep"}


def subckt(name):
    """Ports and MOS devices (name, d, g, s, b) of one block, level shifters left out."""
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    if EXCLUDED_SECTION in text:
        text = text[:text.index(EXCLUDED_SECTION)] + text[text.index(".ends", text.index(EXCLUDED_SECTION)):]
    ports, devices = None, []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x") and len(words) > 5 and words[5] in MOS:
            devices.append((words[0], *words[1:5]))
    if ports is None:
        raise SystemExit(f"{name}: no .subckt line")
    return ports, devices


def instances():
    """Block instances of kustun_vco with their nets."""
    text = (ROOT / "spice" / "kustun_vco.sp").read_text()
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in BLOCKS:
            found[words[-1]] = (words[0], words[1:-1])
    missing = set(BLOCKS) - set(found)
    if missing:
        raise SystemExit(f"kustun_vco has no instance of {sorted(missing)}")
    return found


def net(block_instance, ports, nets, local):
    if local in ports:
        outer = nets[ports.index(local)]
        return TOP.get(outer, f"xvco.{outer.lower()}")
    return f"xvco.{block_instance}.{local.lower()}"


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# EN_HV, ENB_HV, and the detector's boost gate, which follows EN_HV through an RC
ENABLE_NETS = ("xvco.en_hv", "xvco.enb_hv", "xvco.xdetector.slow")


def control_lines():
    """Save line and the terminal pairs of the analog devices and of the enable switches."""
    pairs, enable = {}, {}
    for block, (instance, nets) in instances().items():
        ports, devices = subckt(block)
        if len(ports) != len(nets):
            raise SystemExit(f"{instance}: {len(nets)} nets for {len(ports)} ports of {block}")
        for name, *terminals in devices:
            nodes = [net(instance.lower(), ports, nets, terminal) for terminal in terminals]
            # gates driven rail to rail from the level shifters, as those are
            group = enable if nodes[1] in ENABLE_NETS else pairs
            for first in range(4):
                for second in range(first + 1, 4):
                    a, b = sorted((nodes[first], nodes[second]))
                    if a != b:
                        group.setdefault((a, b), f"xvco.{instance.lower()}.{name.lower()}")
    nodes = sorted({node for group in (pairs, enable) for pair in group for node in pair if node != "0"})
    return ["save " + " ".join(f"v({node})" for node in nodes)], pairs, enable


def group_lines(pairs, figure, device):
    lines = [f"let {figure} = 0", f"set {device} = none"]
    for (a, b), name in sorted(pairs.items()):
        lines += [f"let across = vecmax(abs({voltage(a)} - {voltage(b)}))",
                  f"if across > {figure}",
                  f"  let {figure} = across",
                  f"  set {device} = {name}",
                  "end"]
    return lines + [f'echo "{figure} = $&{figure}"', f'echo "largest on ${device}"']


def check_lines(pairs, enable):
    return ([f"* {len(pairs)} terminal pairs of the analog devices, outside the level shifters"]
            + group_lines(pairs, "vmax_device_v", "vmax_device")
            + [f"* {len(enable)} terminal pairs of the enable switches, gates on EN_HV, ENB_HV or the boost RC"]
            + group_lines(enable, "vmax_enable_v", "vmax_enable"))


def write(path, title, lines):
    banner = "*" + "-" * 79
    head = [banner, f"* {path.name:<24}{title}", banner,
            "* Generated by benches/device_voltages.py from spice/*.sp; do not edit.", ".control"]
    path.write_text("\n".join(head + lines + [".endc"]) + "\n")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    save, pairs, enable = control_lines()
    write(folder / NODES_FILE, "device nodes saved by the function bench", save)
    write(folder / DEVICES_FILE, "largest voltage across each device", check_lines(pairs, enable))
    print(f"{len(pairs)} + {len(enable)} terminal pairs written to {folder}")


if __name__ == "__main__":
    main()
