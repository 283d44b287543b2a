# ============================================================================
# array.py                          weighted bank of unit cells
# ============================================================================

from mastro.cell import Cell, Pin
from mastro.compiler.draw import draw_bank
from mastro.compiler.intent import UNIT_PORTS, bank_intent, line_names
from mastro.compiler.place import CompileError, place


def compile_bank(layout, name, unit, weights, pattern):
    """Tile UNIT into a bank with bit i on WEIGHTS[i] units, on a ROWSxCOLUMNS PATTERN.

    Every input is checked before anything is drawn, so a refusal leaves the
    layout as it was.
    """
    names = {pin.name for pin in unit.pins}
    missing = [port for port in UNIT_PORTS if port not in names]
    if missing:
        raise CompileError(f"unit cell {unit.name} lacks pins {', '.join(missing)}, "
                           f"which the compiler joins ({' '.join(UNIT_PORTS)})")
    if list(unit.intent.ports) != list(UNIT_PORTS):
        raise CompileError(f"unit cell {unit.name} has ports {' '.join(unit.intent.ports)}, "
                           f"not {' '.join(UNIT_PORTS)}")
    placement = place(weights, pattern)
    if layout.cell(name) is not None:
        raise CompileError(f"a cell named {name} exists already")

    lines = line_names(len(placement.weights))
    kcell, pins = draw_bank(layout, name, unit, placement, lines)
    cell = Cell(name=name, kcell=kcell, pins=[Pin(*pin) for pin in pins],
                intent=bank_intent(placement, unit.name), subcells=[unit])
    cell.placement = placement
    return cell
