from dataclasses import dataclass

import gdstk

NM = 1e-3


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center_x(self):
        return (self.left + self.right) // 2

    @property
    def center_y(self):
        return (self.bottom + self.top) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


def centered(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


class Canvas:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def add(self, layer, box):
        self.shapes.append((layer, box))
        return box

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for (layer, datatype), box in self.shapes:
            cell.add(gdstk.rectangle((box.left * NM, box.bottom * NM), (box.right * NM, box.top * NM),
                                     layer=layer, datatype=datatype))
        for text, (layer, texttype), x, y in self.labels:
            cell.add(gdstk.Label(text, (x * NM, y * NM), layer=layer, texttype=texttype))
        return cell
