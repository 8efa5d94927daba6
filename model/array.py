"""The split-capacitor array as a capacitance network, and its charge balance.

During sampling VTOP and VX sit at VCM, B9..B4 and BX at VIN, and B3..B0 at
VREFN. During conversion the two top plates float, so their charge is kept:

    K_FF V_F - C_FD V_D = const   ->   dV_F = K_FF^-1 C_FD dV_D

where F = (VTOP, VX), D are the driven nets, C_FD the couplings between them
and K_FF the top plates' own block of the network's Laplacian (total
capacitance on the diagonal, minus the coupling off it). The VTOP row of
K_FF^-1 C_FD is the gain G_j of each driven net, so

    VTOP - VCM = sum_j G_j vref b_j - G_in VIN,   G_in = sum of G over the sampled nets

and the DAC level that bit pattern b puts against the input is
D(b) = vref sum_j G_j b_j / G_in.
"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cap_report  # noqa: E402

NETS = cap_report.PORTS
TOP, X = NETS.index("VTOP"), NETS.index("VX")
BITS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0"]
SAMPLED = ["B9", "B8", "B7", "B6", "B5", "B4", "BX"]
DRIVEN = [net for net in NETS if net not in ("VTOP", "VX")]

# The kit's cap_cmim mismatch: 1 % um over the square root of the area
MISMATCH_UM = 0.01

BOLTZMANN = 1.380649e-23

# The converter's netlist, whose estimated wire loads sit on the top plates
CORE = ROOT / "ip" / "plasar_core.spice"


class ArrayError(Exception):
    pass


class Array:
    """Couplings between the array's nets in fF, with the remainder of each net's total to ground.

    units[net] lists the area in um^2 of every cap_cmim from that bottom-plate
    net to its top plate, and bridge the area of each Cs device.
    """

    def __init__(self, coupling, to_ground, units, bridge):
        self.coupling = np.array(coupling, dtype=float)
        self.to_ground = np.array(to_ground, dtype=float)
        self.units = {net: list(areas) for net, areas in units.items()}
        self.bridge = list(bridge)
        count = len(NETS)
        if self.coupling.shape != (count, count) or self.to_ground.shape != (count,):
            raise ArrayError(f"the coupling matrix must be {count} x {count}")
        if not np.allclose(self.coupling, self.coupling.T) or np.any(np.diag(self.coupling) != 0):
            raise ArrayError("the coupling matrix must be symmetric with an empty diagonal")
        if not np.all(np.isfinite(self.coupling)) or not np.all(np.isfinite(self.to_ground)):
            raise ArrayError("the coupling matrix holds a value that is not finite")
        for net in BITS + ["BX", "VREFN"]:
            if not self.units.get(net):
                raise ArrayError(f"no cap_cmim unit on {net}")
        if not self.bridge:
            raise ArrayError("no bridge capacitor between VX and VTOP")

    def c(self, first, second):
        return self.coupling[NETS.index(first), NETS.index(second)]

    def top_plate(self, net):
        return "VX" if net in ("B3", "B2", "B1", "B0", "VREFN") else "VTOP"

    def cs(self):
        """Cs with C_TX, the whole coupling from VX to VTOP."""
        return self.c("VX", "VTOP")

    def gains(self, deviation=None):
        """G_j of every driven net (VTOP per volt on that net), one row an instance.

        deviation maps a bottom-plate net (or "CS") to the change of its
        capacitance to its top plate in fF, one value an instance.
        """
        deviation = deviation or {}
        count = max([1] + [len(np.atleast_1d(value)) for value in deviation.values()])
        coupling = np.broadcast_to(self.coupling, (count,) + self.coupling.shape).copy()
        for net, delta in deviation.items():
            first, second = (X, TOP) if net == "CS" else (NETS.index(net), NETS.index(self.top_plate(net)))
            coupling[:, first, second] += delta
            coupling[:, second, first] += delta
        total = coupling.sum(axis=2) + self.to_ground
        floating = [TOP, X]
        driven = [NETS.index(net) for net in DRIVEN]
        k_ff = -coupling[:, floating][:, :, floating]
        k_ff[:, 0, 0] = total[:, TOP]
        k_ff[:, 1, 1] = total[:, X]
        c_fd = coupling[:, floating][:, :, driven]
        gain = np.linalg.solve(k_ff, c_fd)[:, 0, :]
        return {net: gain[:, index] for index, net in enumerate(DRIVEN)}, k_ff

    def dac_levels(self, vref, deviation=None):
        """D(c) in volts for every code c = 0..1023, one row an instance."""
        gain, _ = self.gains(deviation)
        g_in = sum(gain[net] for net in SAMPLED)
        weights = np.stack([gain[net] for net in BITS], axis=1) / g_in[:, None]
        codes = np.arange(1024)
        pattern = (codes[:, None] >> np.arange(9, -1, -1)[None, :]) & 1
        return vref * weights @ pattern.T.astype(float)

    def input_gain(self):
        gain, _ = self.gains()
        return float(sum(gain[net] for net in SAMPLED)[0])

    def ktc_top_v2(self, kelvin):
        """Variance of VTOP frozen at RST falling: kT times the VTOP entry of K_FF^-1."""
        _, k_ff = self.gains()
        return BOLTZMANN * kelvin * np.linalg.inv(k_ff[0] * 1e-15)[0, 0]

    def draw_mismatch(self, generator, count, mismatch_um=MISMATCH_UM):
        """Deviation in fF of each bank and of Cs, summed over its own units' draws."""
        deviation = {}
        for net, areas in list(self.units.items()) + [("CS", self.bridge)]:
            capacitance = self.cs() if net == "CS" else self.c(net, self.top_plate(net))
            areas = np.array(areas)
            sigma = mismatch_um / np.sqrt(areas)
            draws = generator.standard_normal((count, len(areas))) * sigma
            deviation[net] = capacitance * (draws * areas).sum(axis=1) / areas.sum()
        return deviation


# Reading the extraction

def units_of(netlist_text):
    """Areas of the cap_cmim devices of dac_array, by bottom-plate net, and of the bridge."""
    ports, body = cap_report.subcircuit(netlist_text, cap_report.CELL)
    cap_report.check_ports(ports)
    units, bridge = {}, []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = cap_report.node_words(words[1:])
        if len(nodes) != 3 or nodes[2].lower() != "cap_cmim":
            continue
        plus, minus = (node.upper() for node in nodes[:2])
        size = {}
        for word in words[1 + len(nodes):]:
            match = re.fullmatch(r"([wl])=([0-9.eE+-]+)(u?)", word.lower())
            if match:
                size[match.group(1)] = float(match.group(2)) * (1 if match.group(3) else 1e6)
        if set(size) != {"w", "l"}:
            raise ArrayError(f"cap_cmim {words[0]} gives no w and l: {line}")
        area = size["w"] * size["l"]
        if {plus, minus} == {"VX", "VTOP"}:
            bridge.append(area)
        elif plus in ("VTOP", "VX") and minus not in ("VTOP", "VX", "VSS"):
            units.setdefault(minus, []).append(area)
        elif plus != minus and not {plus, minus} <= {"VSS"}:
            raise ArrayError(f"cap_cmim {words[0]} joins {plus} and {minus}, which no bank does")
    return units, bridge


def from_extraction(header, netlist, folder, ngspice="ngspice", core=CORE):
    """The array as the corner's ngspice reads it: the capacitance report's matrix and the units,
    with the converter's estimated wire loads on VTOP and VX."""
    try:
        text = cap_report.read_text(netlist, "netlist")
        units, bridge = units_of(text)
        cap_report.read_text(header, "header")
        ports, body = cap_report.subcircuit(text, cap_report.CELL)
        bridges = cap_report.bridge_devices(body)
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck, log = folder / "cap_report.sp", folder / "cap_report.log"
        expected = cap_report.write_deck(deck, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(),
                                         ports, bridges, "model")
        values = cap_report.printed_values(cap_report.run_ngspice(ngspice, deck, log), expected, log)
        coupling, total = cap_report.matrix(values)
        loads = wire_loads(cap_report.read_text(core, "converter netlist"))
    except cap_report.ReportError as error:
        raise ArrayError(str(error)) from None
    for net, load in loads.items():
        total[net] += load
    return from_matrix(coupling, total, units, bridge)


def wire_loads(core_text):
    """The estimated wire loads in fF that the converter's netlist puts on VTOP and VX.

    A load on VX adds to Cp,LSB and moves every 16-code carry, so it belongs
    in the model until the top level is drawn.
    """
    loads = {}
    for line in core_text.splitlines():
        words = line.split()
        if len(words) < 5 or words[3].lower() != "cparasitic" or words[1].upper() not in ("VTOP", "VX"):
            continue
        match = re.fullmatch(r"c=([0-9.]+(?:e-?\d+)?)f", words[4], re.IGNORECASE)
        if not match or words[2].upper() != "VSS":
            raise ArrayError(f"wire load line not understood: {line.strip()}")
        loads[words[1].upper()] = loads.get(words[1].upper(), 0.0) + float(match.group(1))
    missing = [net for net in ("VTOP", "VX") if net not in loads]
    if missing:
        raise ArrayError(f"the converter's netlist has no wire load on {', '.join(missing)}")
    return loads


def from_matrix(coupling, total, units, bridge):
    count = len(NETS)
    matrix = np.zeros((count, count))
    for first in range(count):
        for second in range(first + 1, count):
            value = coupling[frozenset((NETS[first], NETS[second]))]
            matrix[first, second] = matrix[second, first] = value
    to_ground = np.array([total[net] for net in NETS]) - matrix.sum(axis=1)
    return Array(matrix, to_ground, units, bridge)


def ideal(unit_ff=74.6, cs_ff=None, c_tx_ff=0.0, cp_msb_ff=0.0, cp_lsb_ff=0.0):
    """A drawn-free array of equal units, for tests and for the budget."""
    counts = {"B9": 32, "B8": 16, "B7": 8, "B6": 4, "B5": 2, "B4": 1, "BX": 1,
              "B3": 8, "B2": 4, "B1": 2, "B0": 1, "VREFN": 1}
    count = len(NETS)
    matrix = np.zeros((count, count))
    for net, units in counts.items():
        first, second = NETS.index(net), (X if net in ("B3", "B2", "B1", "B0", "VREFN") else TOP)
        matrix[first, second] = matrix[second, first] = units * unit_ff
    if cs_ff is None:
        cs_ff = (16 * unit_ff + cp_lsb_ff) / 15
    matrix[TOP, X] = matrix[X, TOP] = cs_ff + c_tx_ff
    to_ground = np.zeros(count)
    to_ground[TOP], to_ground[X] = cp_msb_ff, cp_lsb_ff
    units = {net: [49.0] * units for net, units in counts.items()}
    return Array(matrix, to_ground, units, [7.345 ** 2])
