"""lark_pgen: rising-edge pulse generator ("Saving power and area with
multi-bit pulsed latches", section 4.1, Figures 4.9 and 4.11), re-sized for
sg13_lv.

CK -> P, PN.  A stacked delay inverter (depth devices in series in each half,
channel length delay.l) makes CKD = !CK late; the NAND of CK and CKD gives
nand = 0 from a rising CK until CKD falls; the output inverter gives P and a
further inverter PN = !P.  `drive` sets the output inverter's fingers, so the
pulsed-latch dividers reuse this generator for their local generators, each
from its own sizing file.

PN is taken from P, not from the NAND: the NAND's output is a runt pulse
(0.27 V at its lowest at tt), and the latch writes a 1 through the PMOS on
PN.  PN lags P by one inverter delay.
"""
from .. import sizingfile
from ..circuit import Circuit, Device

NAME = "lark_pgen"
PORTS = ("CK", "P", "PN", "VDD", "VSS")
PININFO = {"CK": "I", "P": "O", "PN": "O", "VDD": "B", "VSS": "B"}

WIDTHS = {"MND": "n", "MPD": "p", "MNA": "n", "MNB": "n", "MPA": "p", "MPB": "p",
          "MNO": "n", "MPO": "p", "MNC": "n", "MPC": "p"}

DELAY_L_MAX = 2.0
DEPTH_MAX = 4
DRIVE_MAX = 4


def check_params(s: dict) -> None:
    sizingfile.check_delay(s, DELAY_L_MAX, DEPTH_MAX)
    drive = s.get("drive")
    if not isinstance(drive, int) or isinstance(drive, bool) or not 1 <= drive <= DRIVE_MAX:
        raise ValueError(f"drive = {drive!r} is not a whole number from 1 to {DRIVE_MAX}")


def circuit(s: dict, clock: str = "CK") -> Circuit:
    w, l = s["w"], s["l"]
    k, ld, m = s["delay"]["depth"], s["delay"]["l"], s["drive"]
    dev = {}
    # delay inverter: CKD .. nd1 .. VSS and CKD .. pd1 .. VDD, every gate on the clock
    for kind, rail, pre in (("n", "VSS", "nd"), ("p", "VDD", "pd")):
        nets = ["CKD"] + [f"{pre}{i}" for i in range(1, k)] + [rail]
        for i in range(k):
            dev[f"M{kind.upper()}D{i + 1}"] = Device(kind, nets[i], clock, nets[i + 1],
                                                     w[f"M{kind.upper()}D"], ld)
    # NAND2: nand = !(CK & CKD)
    dev["MNA"] = Device("n", "nand", clock, "na", w["MNA"], l)
    dev["MNB"] = Device("n", "na", "CKD", "VSS", w["MNB"], l)
    dev["MPA"] = Device("p", "nand", clock, "VDD", w["MPA"], l)
    dev["MPB"] = Device("p", "nand", "CKD", "VDD", w["MPB"], l)
    # output inverter P = !nand, m fingers
    for i in range(m):
        dev[f"MNO{i + 1}"] = Device("n", "P", "nand", "VSS", w["MNO"], l)
        dev[f"MPO{i + 1}"] = Device("p", "P", "nand", "VDD", w["MPO"], l)
    # complement PN = !P
    dev["MNC"] = Device("n", "PN", "P", "VSS", w["MNC"], l)
    dev["MPC"] = Device("p", "PN", "P", "VDD", w["MPC"], l)

    # Lower row: the output fingers, then the NAND; the fingers alternate
    # P and the rail so that the rail slot meets the NAND's.
    fn = [("P" if (m - i) % 2 else "VSS") for i in range(m + 1)]
    lower = {
        "columns": [(f"MNO{i + 1}", f"MPO{i + 1}") for i in range(m)]
                   + [("MNB", "MPB"), ("MNA", "MPA")],
        "n": fn + ["na", "nand"],
        "p": [("VDD" if n == "VSS" else n) for n in fn] + ["nand", "VDD"],
    }
    # Upper row: the complement inverter, sharing its rail slot with the
    # delay stack, rail towards it and CKD at the right.
    upper = {
        "columns": [("MNC", "MPC")] + [(f"MND{i}", f"MPD{i}") for i in range(k, 0, -1)],
        "n": ["PN", "VSS"] + [f"nd{i}" for i in range(k - 1, 0, -1)] + ["CKD"],
        "p": ["PN", "VDD"] + [f"pd{i}" for i in range(k - 1, 0, -1)] + ["CKD"],
    }
    pins = {"CK": ("track", "clock"),
            "P": ("slot", "lower", "n", fn.index("P")),
            "PN": ("slot", "upper", "n", 0)}
    return Circuit(NAME, PORTS, dev, {"lower": lower, "upper": upper}, pins)


# Verilog function of a bench cell: a pulse on P after each rising CK.  Its
# width is the nominal one until the Liberty of step 4 gives the delays.
FUNCTION = """
parameter real PULSE_NS = 0.05;
reg p;
initial p = 1'b0;
always @(posedge CK) begin p = 1'b1; #(PULSE_NS) p = 1'b0; end
assign P = p;
assign PN = ~p;
"""
