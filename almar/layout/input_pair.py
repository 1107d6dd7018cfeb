from almar.layout.mos_group import draw_pair


def draw(cell):
    return draw_pair(cell, cell.device("M1"), cell.device("M2"))
