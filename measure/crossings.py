"""Write and read back both weights of one compute cell at the skewed process crossings.

The locked corners pair slow or fast NMOS with the same PMOS, so none of them tests a slow access
device against a fast latch pull-up. This bench runs sf and fs at both supply limits and both
temperature limits itself, on the compute_cell netlist that signoff hands it.
"""

import os
import subprocess
import sys
from itertools import product
from pathlib import Path

from measure.log import MeasureError, read_values

PROCESSES = ("sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-20, 85)

# (name, node, time in ns, expected bit) after each write and each read through the AND
PROBES = [
    ("write_1", "q", 40, 1),
    ("write_0", "q", 80, 0),
    ("rewrite_1", "q", 120, 1),
    ("rewrite_0", "q", 160, 0),
    ("and_0", "top", 190, 0),
    ("and_1", "top", 250, 1),
]

DECK = """compute_cell write crossing {process} {vdd} V {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerRES.lib res_typ
.include {netlist}
.temp {temp}
.param vdd={vdd}

vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd_series 1
lsupply vdd_series vdd_pin 10n

* D is settled 5 ns before each 20 ns word-line pulse
vdata data_source 0 pwl(0 0 5n 0 5.2n {{vdd}} 45n {{vdd}} 45.2n 0 85n 0 85.2n {{vdd}} 125n {{vdd}} 125.2n 0 195n 0 195.2n {{vdd}})
rdata data_source d 500
vword word_source 0 pwl(0 0 10n 0 10.2n {{vdd}} 30n {{vdd}} 30.2n 0 50n 0 50.2n {{vdd}} 70n {{vdd}} 70.2n 0
+ 90n 0 90.2n {{vdd}} 110n {{vdd}} 110.2n 0 130n 0 130.2n {{vdd}} 150n {{vdd}} 150.2n 0 200n 0 200.2n {{vdd}} 220n {{vdd}} 220.2n 0)
rword word_source wl 500
* activation high after the last 0 and after the last 1
vactive active_source 0 pwl(0 0 170n 0 170.2n {{vdd}} 195n {{vdd}} 195.2n 0 230n 0 230.2n {{vdd}})
ractive active_source x 500
vcolumn column_source 0 0.35
rcolumn column_source col 200

xcell wl d x col vdd_pin 0 compute_cell

{measures}
.tran 0.1n 260n
.end
"""


def deck(process, vdd, temp, netlist):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    measures = "\n".join(f".meas tran {name} find v(xcell.{node}) at={ns}n" for name, node, ns, _ in PROBES)
    return DECK.format(process=process, vdd=vdd, temp=temp, netlist=netlist, models=models, measures=measures)


def wrong_reads(values, vdd):
    """Probes whose level is on the wrong side of half the supply."""
    wrong = 0
    for name, _, _, bit in PROBES:
        if name not in values:
            raise MeasureError(f"the crossing printed no {name}")
        wrong += (values[name] > vdd / 2) != bool(bit)
    return wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        sys.exit("crossings: no compute_cell netlist in SIGNOFF_NETLIST")
    total = 0
    for process, vdd, temp in product(PROCESSES, SUPPLIES, TEMPERATURES):
        name = f"crossing_{process}_{vdd:g}_{temp}".replace("-", "m").replace(".", "p")
        (folder / f"{name}.sp").write_text(deck(process, vdd, temp, netlist))
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
        if done.returncode:
            sys.exit(f"crossings: ngspice failed on {name}, see {name}.log")
        try:
            wrong = wrong_reads(read_values(folder / f"{name}.log"), vdd)
        except MeasureError as error:
            sys.exit(f"crossings: {name}: {error}")
        print(f"{name}_wrong = {wrong}")
        total += wrong
    print(f"wrong_writes = {total}")


if __name__ == "__main__":
    main()
