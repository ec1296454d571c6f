from pathlib import Path

from irstage import spec
from irstage.ngspice import GMIN, Chunk, cell_instance, node, number


def pin_charge_chunk(cell, corner, pin, state, name):
    """the pin ramped over its full swing with the side inputs held, and the charge that
    entered it, integrated until every node has settled"""
    vdd = corner.vdd
    pins, sources = cell_instance(cell, vdd)
    for other in cell.inputs:
        if other == pin:
            sources.append(f"v_{other.lower()} {node(other)} 0 dc 0 pwl(0 0 1n 0 3n {number(vdd)})")
        else:
            sources.append(f"v_{other.lower()} {node(other)} 0 {number(vdd * state[other])}")
    deck = "\n".join([
        f"* charge into {pin} of {cell.name} at {corner.name} with {state}",
        f'.lib "{spec.model_library()}" {corner.process}',
        f".temp {number(corner.temp)}",
        f".option gmin={number(GMIN)} reltol=1e-5 method=gear",
        f'.include "{Path(cell.path).resolve()}"',
        f"xdut {pins} {cell.name}",
        *sources,
        ".control",
        "set wr_singlescale",
        "tran 1p 20n 0 2p",
        f"let charge = integ(-i(v_{pin.lower()}))",
        "wrdata charge.txt charge[length(charge) - 1]",
        "quit",
        ".endc",
        ".end",
        ""])
    return Chunk(name, deck, {"charge.txt": (None, 2)})
