from almar.layout import gds


def draw(cell):
    if cell.name == "input_pair":
        from almar.layout.input_pair import draw as draw_input_pair

        return gds.library(draw_input_pair(cell))
    raise ValueError(f"no layout generator for cell {cell.name}")
