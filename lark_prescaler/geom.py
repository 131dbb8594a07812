"""Rectangles in um with the one operation the router and placer need."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def grown(self, d: float) -> "Rect":
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def overlaps(self, o: "Rect", eps: float = 1e-6) -> bool:
        """True where the interiors overlap (touching edges do not)."""
        return (self.x1 < o.x2 - eps and o.x1 < self.x2 - eps
                and self.y1 < o.y2 - eps and o.y1 < self.y2 - eps)

    def contains(self, x: float, y: float, eps: float = 1e-6) -> bool:
        return self.x1 - eps <= x <= self.x2 + eps and self.y1 - eps <= y <= self.y2 + eps

    def mirrored(self, h: float) -> "Rect":
        return Rect(self.x1, h - self.y2, self.x2, h - self.y1)

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1


def box(cx: float, cy: float, w: float, h: float) -> Rect:
    return Rect(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
