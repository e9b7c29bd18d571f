import os
import zlib

FIELDS = ["key", "kind", "cell", "output", "related", "when", "edge", "slew_index", "load_index",
          "slew_ns", "load_pf", "delay_ns", "transition_ns", "capacitance_pf"]


class StoreError(Exception):
    pass


def checksum(text):
    return f"{zlib.crc32(text.encode()):08x}"


def format_line(point):
    body = ",".join(str(point[name]) for name in FIELDS)
    return f"{body},{checksum(body)}\n"


def parse_line(line, number, path):
    if not line.endswith("\n"):
        raise StoreError(f"{path}:{number}: line is cut short")
    body, _, crc = line.rstrip("\n").rpartition(",")
    if not body or checksum(body) != crc:
        raise StoreError(f"{path}:{number}: checksum does not match")
    fields = body.split(",")
    if len(fields) != len(FIELDS):
        raise StoreError(f"{path}:{number}: expected {len(FIELDS)} fields, got {len(fields)}")
    point = dict(zip(FIELDS, fields))
    try:
        for name in ("slew_index", "load_index"):
            point[name] = int(point[name])
        for name in ("slew_ns", "load_pf", "delay_ns", "transition_ns", "capacitance_pf"):
            point[name] = float(point[name])
    except ValueError:
        raise StoreError(f"{path}:{number}: a number cannot be read") from None
    return point


class PointStore:
    """points.csv: one measured point a line, each ending with a CRC of the line."""

    def __init__(self, path):
        self.path = path
        self.points = {}
        self.rejected = []

    def load(self, strict):
        self.points, self.rejected = {}, []
        if not os.path.exists(self.path):
            if strict:
                raise StoreError(f"{self.path}: no measured points")
            return self
        with open(self.path, newline="") as handle:
            for number, line in enumerate(handle, 1):
                try:
                    point = parse_line(line, number, self.path)
                except StoreError as error:
                    if strict:
                        raise
                    self.rejected.append(str(error))
                    continue
                self.points[point["key"]] = point
        return self

    def compact(self):
        """Rewrite the file with the valid lines only."""
        os.makedirs(os.path.dirname(self.path), exist_ok=True)
        temporary = self.path + ".new"
        with open(temporary, "w") as handle:
            handle.writelines(format_line(p) for p in self.points.values())
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, self.path)

    def append(self, points):
        """Append whole lines in one write, so an interrupted run leaves no half point."""
        if not points:
            return
        os.makedirs(os.path.dirname(self.path), exist_ok=True)
        text = "".join(format_line(p) for p in points)
        with open(self.path, "a") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        for point in points:
            self.points[point["key"]] = point
