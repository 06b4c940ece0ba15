import sys

import numpy as np

from measure import netlist, rawfile


class StressError(ValueError):
    pass


NMOS = ("sky130_fd_pr__nfet_g5v0d10v5",)
PMOS = ("sky130_fd_pr__pfet_g5v0d10v5",)
MIM = ("sky130_fd_pr__cap_mim_m3_1",)
RESISTORS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p35")  # the drawn amplifier extracts the fixed-width form


def node_voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise StressError(f"node {node} is not in the waveform file")


def scan(devices, vectors, substrate="0"):
    """Worst gate-oxide, drain-source, junction and MIM voltages over every device and time.

    Returns a dict of figure name to (value, device, time).
    """
    if "time" not in vectors:
        raise StressError("the waveform file has no time vector")
    time = vectors["time"]
    worst = {key: (0.0, "", 0.0) for key in ("gate_oxide_v", "drain_source_v", "junction_v", "mim_v")}
    counted = 0

    def keep(key, values, device):
        values = np.broadcast_to(np.asarray(values, dtype=float), time.shape)
        index = int(np.argmax(values))
        if values[index] > worst[key][0]:
            worst[key] = (float(values[index]), device, float(time[index]))

    sub = node_voltage(vectors, substrate)
    for name, model, nodes in devices:
        volts = [node_voltage(vectors, node) for node in nodes]
        if model in NMOS + PMOS:
            if len(volts) != 4:
                raise StressError(f"{name}: a MOS needs d g s b")
            drain, gate, source, body = volts
            keep("gate_oxide_v", np.maximum.reduce([np.abs(gate - source), np.abs(gate - drain),
                                                   np.abs(gate - body)]), name)
            keep("drain_source_v", np.abs(drain - source), name)
            if model in NMOS:
                keep("junction_v", np.maximum(drain - body, source - body), name)
            else:
                keep("junction_v", np.maximum.reduce([body - drain, body - source, body - sub]), name)
        elif "diode" in model:
            if len(volts) != 2:
                raise StressError(f"{name}: a diode needs a and c")
            keep("junction_v", volts[1] - volts[0], name)
        elif model in MIM:
            if len(volts) != 2:
                raise StressError(f"{name}: a MIM needs c0 and c1")
            keep("mim_v", np.abs(volts[0] - volts[1]), name)
        elif model in RESISTORS:
            continue
        else:
            raise StressError(f"{name}: no stress rule for {model}")
        counted += 1
    if counted == 0:
        raise StressError("no device was scanned")
    return worst


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.stress DECK RAWFILE", file=sys.stderr)
        return 2
    devices = netlist.flatten(arguments[0])
    vectors = rawfile.read_raw(arguments[1])
    worst = scan(devices, vectors)
    for key, (value, device, when) in worst.items():
        print(f"{key} = {value:.4f}")
        print(f"worst {key[:-2]} at {device}, t {when * 1e6:.3f} us")
    print(f"stress scan covered {len(devices)} devices and {len(vectors['time'])} time points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
