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

    # precharged cells: the clock pin, the data function that Y takes in
    # evaluate, and each true input with its complement
    clock: str = ""
    evaluates: str = ""
    pairs: tuple[tuple[str, str], ...] = ()

    # flip-flops: the Liberty ff group, with IQ as the stored state
    next_state: str = ""
    clocked_on: str = ""
    clear: str = ""

    def function(self, pin: str) -> str:
        if len(self.functions) != len(self.outputs):
            raise KeyError(f"{self.name} has no function for each output")
        return dict(zip(self.outputs, self.functions))[pin]

    @property
    def dynamic(self) -> bool:
        return bool(self.clock)

    @property
    def sequential(self) -> bool:
        return bool(self.clocked_on)

    @property
    def data(self) -> tuple[str, ...]:
        """Inputs other than the clock"""
        return tuple(pin for pin in self.inputs if pin != self.clock)

    @property
    def legal(self) -> str:
        """Allowed inputs, as the sign-off configuration states them"""
        return " & ".join(f"({true} ^ {complement})" for true, complement in self.pairs)

    def falls_when(self, pin: str) -> str:
        """Data condition under which a precharged output falls in evaluate"""
        if pin == self.outputs[0]:
            return f"!({self.evaluates})"
        if pin == self.outputs[1]:
            return self.evaluates
        raise KeyError(f"{self.name} has no output {pin}")


def precharged(name: str, pairs: tuple[tuple[str, str], ...], evaluates: str, sites: int,
               singles: tuple[str, ...] = ()) -> Cell:
    """A cell that precharges Y and Y_N high while CLK is low, with each
    differential input beside its complement and any single-ended inputs after them"""
    inputs = tuple(pin for pair in pairs for pin in pair) + singles + ("CLK",)
    return Cell(name, inputs=inputs, outputs=("Y", "Y_N"), sites=sites,
                functions=(f"!CLK | ({evaluates})", f"!CLK | !({evaluates})"),
                clock="CLK", evaluates=evaluates, pairs=pairs)


def flip_flop(name: str, sites: int) -> Cell:
    """A D flip-flop on the rising CLK edge, cleared while RESET_B is low"""
    return Cell(name, inputs=("D", "CLK", "RESET_B"), outputs=("Q",), sites=sites, functions=("IQ",),
                next_state="D", clocked_on="CLK", clear="!RESET_B")


MAJ = "(A & B) | (B & C) | (A & C)"

# drawn and signed off
CELLS = (
    Cell("dv_inv_1", inputs=("A",), outputs=("Y",), sites=4, functions=("!A",)),
    Cell("dv_tie_1", inputs=(), outputs=("HI", "LO"), sites=4, functions=("1", "0")),
    Cell("dv_maj3_1", inputs=("A", "B", "C"), outputs=("Y",), sites=8, functions=(MAJ,)),
    Cell("dv_fill_1", inputs=(), outputs=(), sites=1, logic=False),
    precharged("dv_ldcml_ug_1", (("A", "A_N"), ("B", "B_N")), "A & B", sites=8),
    precharged("dv_ldcml_maj3_1", (("A", "A_N"), ("B", "B_N"), ("C", "C_N")), MAJ, sites=15),
    flip_flop("dv_tmrdff_1", sites=105),
    precharged("dv_dcml_maj3_1", (("A", "A_N"), ("B", "B_N"), ("C", "C_N")), MAJ, sites=14),
    precharged("dv_dfcml_maj3_1", (), MAJ, sites=12, singles=("A", "B", "C")),
    Cell("dv_buf_2", inputs=("A",), outputs=("Y",), sites=6, functions=("A",)),
    Cell("dv_setfilter_1", inputs=("A",), outputs=("Y",), sites=26, functions=("A",)),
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
