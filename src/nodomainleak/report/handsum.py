"""A path's arrival summed from its cells' Liberty tables apart from OpenSTA (the hand sum), beside OpenSTA's.

The sum of a path from an input port is its start (launch clock, clock
network and input external delay, as STA reports them), the wire delays
STA reports on each input pin and on the port (kept apart: they come from
the SPEF, not from a table), and each cell's delay read here from its
Liberty arc: cell_rise or cell_fall by the output's edge, after the arc's
timing_sense is held to the input's edge, at the input pin's slew and the
output pin's load that STA reports, by bilinear interpolation in the
table.  Off the table's edge the interpolation goes on along the edge
cell's lines (extrapolation, as OpenSTA's table model does) and the stage
is marked off the table.

The sum of the cells' and wires' delays must meet STA's (arrival less
start) within BOUND of it.  STA computes a cell's delay at the effective
capacitance of the SPEF's RC net, the sum at the net's total load: on the
block's short nets the two agree to 0.02% (the stand-in run of the
Block timing report).  A cell delay taken twice misses by tens of percent;
a rise table read for a fall misses by the arc's rise/fall difference at
that point (the report "Rise/fall delay ratio at the reference point"),
which on the stand-in's paths is 1.4% at the least (ndl__lsbuflh_1 at
ss_100C_1v60), so the bound is 0.5%; the report prints each path's error
with its edges swapped, so a path whose rise and fall come closer than the
bound shows it.
"""

import bisect
import dataclasses

from .. import libertyfile
from .cli import ReportError

BOUND = 0.005  # of the path's own delay (arrival less start)
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
_EDGE_OF_SENSE = {  # timing_sense -> {input edge: output edge}
    "positive_unate": {"rise": "rise", "fall": "fall"},
    "negative_unate": {"rise": "fall", "fall": "rise"},
}


def _axis(index, x):
    """(i, t): x lies at fraction t from index[i] to index[i + 1]; t < 0 or
    t > 1 beyond the table's first or last point (a one-point index: 0, 0)."""
    if len(index) == 1:
        return 0, 0.0
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ReportError(f"table index {index} is not increasing")
    i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def interpolate(index_1, index_2, rows, x1, x2):
    """rows[i][j] at (index_1 = x1, index_2 = x2), bilinear in the table cell
    around the point, extended linearly beyond the table's edges."""
    i, t = _axis(index_1, x1)
    j, u = _axis(index_2, x2)
    i1 = i + 1 if len(index_1) > 1 else i
    j1 = j + 1 if len(index_2) > 1 else j
    return ((1 - t) * (1 - u) * rows[i][j] + t * (1 - u) * rows[i1][j]
            + (1 - t) * u * rows[i][j1] + t * u * rows[i1][j1])


def off_table(index_1, index_2, x1, x2):
    """True when the point lies beyond the table's first or last point."""
    return not (index_1[0] <= x1 <= index_1[-1] and index_2[0] <= x2 <= index_2[-1])


def table_kind(sense, in_edge, out_edge):
    """cell_rise or cell_fall for an arc of timing_sense `sense` whose input
    goes in_edge and output out_edge; a pair the sense forbids is an error."""
    if in_edge not in ("rise", "fall") or out_edge not in ("rise", "fall"):
        raise ReportError(f"edges {in_edge} -> {out_edge}: each must be rise or fall")
    if sense != "non_unate" and _EDGE_OF_SENSE.get(sense, {}).get(in_edge) != out_edge:
        raise ReportError(f"a {sense} arc has no {in_edge} -> {out_edge} transition")
    return f"cell_{out_edge}"


@dataclasses.dataclass
class Arc:
    sense: str
    tables: dict  # "cell_rise"/"cell_fall" -> (index_1, index_2, rows)


def arc(lib, path, cell, related_pin, pin):
    """The combinational arc related_pin -> pin of a cell in a library group."""
    try:
        group = libertyfile.arc_group(lib, path, cell, related_pin, pin)
        where = f"cell {cell} arc {related_pin}->{pin}"
        kind = libertyfile.text_of(libertyfile.attribute(group, "timing_type", path, where)) \
            if group.get_attributes("timing_type") else "combinational"
        if kind != "combinational":
            raise libertyfile.LibertyError(f"{path}: {where} is {kind}, not combinational")
        sense = libertyfile.text_of(libertyfile.attribute(group, "timing_sense", path, where))
        tables = {}
        for name in ("cell_rise", "cell_fall"):
            found = group.get_groups(name)
            if len(found) != 1:
                raise libertyfile.LibertyError(f"{path}: {where} has no {name} table")
            template = libertyfile.text_of(found[0].args[0]) if found[0].args else ""
            variables = _template_variables(lib, path, template)
            if variables != VARIABLES:
                raise libertyfile.LibertyError(f"{path}: {where} {name} is over {variables}, not {VARIABLES}")
            tables[name] = libertyfile.table(lib, path, cell, related_pin, pin, name)
    except libertyfile.LibertyError as e:
        raise ReportError(str(e)) from None
    return Arc(sense, tables)


def _template_variables(lib, path, name):
    found = lib.get_groups("lu_table_template", name)
    if len(found) != 1:
        raise libertyfile.LibertyError(f"{path}: no lu_table_template {name!r}")
    return tuple(libertyfile.text_of(libertyfile.attribute(found[0], f"variable_{k}", path, name))
                 for k in (1, 2))


@dataclasses.dataclass
class CellStage:
    instance: str
    cell: str
    arc: str  # "A -> X"
    edges: str  # "fall -> fall"
    slew: float
    load: float
    liberty: float  # the table's delay at (slew, load)
    sta: float  # STA's incremental delay of the output pin
    off_table: bool


@dataclasses.dataclass
class HandSum:
    start: float  # as STA reports it
    wires: float  # STA's delays on the port and each input pin
    cells: list  # CellStage
    arrival: float  # STA's

    @property
    def total(self):
        return self.start + self.wires + sum(c.liberty for c in self.cells)

    @property
    def error(self):
        """(sum - STA) over the path's own delay, STA's arrival less start."""
        return (self.total - self.arrival) / (self.arrival - self.start)

    @property
    def within(self):
        return abs(self.error) <= BOUND


def hand_sum(path, arc_of):
    """The HandSum of a staresults.Path that starts at an input port;
    arc_of(cell, related_pin, pin) gives the Liberty Arc."""
    stages = path.stages
    if not stages or stages[0].cell != "in":
        raise ReportError(f"the path from {path.startpoint} does not start at an input port")
    if path.arrival - path.start <= 0:
        raise ReportError(f"the path from {path.startpoint} has no delay of its own")
    wires, cells = stages[0].delay, []
    for prev, stage in zip(stages, stages[1:]):
        if stage.is_port or stage.instance != prev.instance:
            wires += stage.delay  # a net from the driver to this pin (or port)
            continue
        if stage.load is None:
            raise ReportError(f"{stage.pin}: an output pin without its load")
        related, pin = prev.pin.rsplit("/", 1)[1], stage.pin.rsplit("/", 1)[1]
        a = arc_of(stage.cell, related, pin)
        index_1, index_2, rows = a.tables[table_kind(a.sense, prev.edge, stage.edge)]
        cells.append(CellStage(stage.instance, stage.cell, f"{related} -> {pin}", f"{prev.edge} -> {stage.edge}",
                               prev.slew, stage.load, interpolate(index_1, index_2, rows, prev.slew, stage.load),
                               stage.delay, off_table(index_1, index_2, prev.slew, stage.load)))
    if not cells:
        raise ReportError(f"the path from {path.startpoint} passes no cell")
    return HandSum(path.start, wires, cells, path.arrival)


def with_edges_swapped(path):
    """A copy of a path with every instance pin's edge the other way (a
    wrong pick of rise/fall tables, for the check to refuse)."""
    other = {"rise": "fall", "fall": "rise"}
    return dataclasses.replace(path, stages=[
        s if s.is_port else dataclasses.replace(s, edge=other[s.edge]) for s in path.stages])


def liberty_arcs(liberty_paths):
    """arc_of(cell, related_pin, pin) over our Liberty and the kit's: cells
    named ndl__* from the file named nodomainleak__*, the others from the
    other file, cut to that one cell (libertyfile.read; each read once)."""
    ours = [p for p in liberty_paths if p.rsplit("/", 1)[-1].startswith("nodomainleak__")]
    kits = [p for p in liberty_paths if p not in ours]
    if len(ours) != 1 or len(kits) != 1:
        raise ReportError(f"Liberty files {liberty_paths}: not one of ours (nodomainleak__*) and one of the kit's")

    def arc_of(cell, related_pin, pin):
        path = ours[0] if cell.startswith("ndl__") else kits[0]
        try:
            lib = libertyfile.read(path, None if path == ours[0] else (cell,))
        except libertyfile.LibertyError as e:
            raise ReportError(str(e)) from None
        return arc(lib, path, cell, related_pin, pin)
    return arc_of
