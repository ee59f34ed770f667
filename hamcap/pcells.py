"""Write the kit's PCells named in a JSON list into one GDS library.

Run with the Python that carries the klayout module, or inside KLayout:
    $PYTHON_EXE -m hamcap.pcells REQUESTS.json OUT.gds
    klayout -zz -r hamcap/pcells.py -rd requests=REQUESTS.json -rd out=OUT.gds
Each request is {"name": cell name, "pcell": "nmosHV", "params": {"w": "2u", ...}}.
"""

import json
import os
import sys


def kit_library():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path.insert(0, os.path.join(kit, "python"))
    sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


def main(argv):
    requests_path, out_path = argv
    pya = kit_library()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    for request in json.loads(open(requests_path).read()):
        variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
        if variant is None:
            sys.exit(f"pcells: SG13_dev has no {request['pcell']}")

        # Copy the variant into a plain cell of the requested name, so that
        # the GDS holds no library reference and gdstk can read it.
        cell = layout.create_cell(request["name"])
        cell.copy_tree(variant)

    keep = {request["name"] for request in json.loads(open(requests_path).read())}
    for cell in list(layout.top_cells()):
        if cell.name not in keep:
            cell.delete()
    layout.write(out_path)


if __name__ == "__main__":
    if "requests" in globals():
        main([globals()["requests"], globals()["out"]])
    else:
        main(sys.argv[1:])
