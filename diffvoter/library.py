"""Cells of the library"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    sites: int
    logic: bool = True

    # Liberty function of each output, in pin order
    functions: tuple[str, ...] = ()

    def function(self, pin: str) -> str:
        if len(self.functions) != len(self.outputs):
            raise KeyError(f"{self.name} has no function for each output")
        return dict(zip(self.outputs, self.functions))[pin]


MAJ = "(A & B) | (B & C) | (A & C)"

# drawn and signed off
CELLS = (
    Cell("dv_inv_1", inputs=("A",), outputs=("Y",), sites=4, functions=("!A",)),
    Cell("dv_tie_1", inputs=(), outputs=("HI", "LO"), sites=4, functions=("1", "0")),
    Cell("dv_maj3_1", inputs=("A", "B", "C"), outputs=("Y",), sites=8, functions=(MAJ,)),
    Cell("dv_fill_1", inputs=(), outputs=(), sites=1, logic=False),
)

# planned, not drawn yet
PLANNED = (
    "dv_ldcml_ug_1",
    "dv_ldcml_maj3_1",
    "dv_dcml_maj3_1",
    "dv_dfcml_maj3_1",
    "dv_buf_2",
    "dv_tmrdff_1",
    "dv_setfilter_1",
)


# kit cells characterised on the same footing, for comparison
KIT = (
    Cell("sg13g2_inv_1", inputs=("A",), outputs=("Y",), sites=3, functions=("!A",)),
)


def cell(name: str) -> Cell:
    for candidate in CELLS:
        if candidate.name == name:
            return candidate
    raise KeyError(f"{name} is not a cell of the library")


def kit_cell(name: str) -> Cell:
    for candidate in KIT:
        if candidate.name == name:
            return candidate
    raise KeyError(f"{name} is not a kit cell the library compares with")
