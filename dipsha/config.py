"""Sign-off configuration as the datasheet reads it."""

import os
import tomllib

from .records import RecordError


class Configuration:
    """Corners, rows and drawn cells of one signoff configuration and the files it includes."""

    def __init__(self, path, root="."):
        self.corners = []
        self.rows = []
        self.benches = {}
        self.drawn = []
        self._read(path, root, set())
        if not self.corners or not self.rows:
            raise RecordError(f"{path}: no corners or no rows")
        self.by_name = {row["name"]: row for row in self.rows}
        if len(self.by_name) != len(self.rows):
            raise RecordError(f"{path}: a row name is used twice")

    def _read(self, path, root, seen):
        full = os.path.join(root, path)
        if full in seen:
            raise RecordError(f"{path} includes itself")
        seen.add(full)
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from error

        # included files first, as signoff adds them up
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            self._read(included, root, seen)

        self.corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise RecordError(f"{path}: a [[spec]] row without name or figure")
            self.rows.append({**row, "_file": path})
        for bench in data.get("bench", []):
            self.benches[bench["name"]] = bench
        self.drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]

    def row(self, name):
        if name not in self.by_name:
            raise RecordError(f"no row named {name} in the configuration")
        return self.by_name[name]
