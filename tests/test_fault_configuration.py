import os
import tomllib
import unittest

from benches import spice

KEYS = ("figure", "min", "max", "unit", "about")


def load(path):
    with open(os.path.join(spice.ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def differences(fault, locked):
    """Rows and corners of the fault's configuration that are not the locked ones, unchanged."""
    found = []
    rows = {row["name"]: row for row in locked["spec"]}
    for row in fault.get("spec", []):
        if row["name"] not in rows:
            found.append(f"row {row['name']} is not in the locked limits")
            continue
        if "corners" in rows[row["name"]] or "samples" in rows[row["name"]]:
            found.append(f"row {row['name']} has corners or samples of its own")
        for key in KEYS:
            if row.get(key) != rows[row["name"]].get(key):
                found.append(f"row {row['name']}: {key} {row.get(key)!r} against {rows[row['name']].get(key)!r}")
    corners = {corner["name"]: corner for corner in locked["corner"]}
    for corner in fault.get("corner", []):
        if corners.get(corner["name"]) != corner:
            found.append(f"corner {corner['name']} differs from the locked one")
    if not fault.get("spec") or not fault.get("corner"):
        found.append("no row or no corner")
    return found


class DynamicsConfiguration(unittest.TestCase):
    def test_rows_and_corner_are_the_locked_ones(self):
        self.assertEqual(differences(load("tests/faults/dynamics.toml"),
                                     load("signoff/overquadclock.limits.toml")), [])

    def test_an_eased_limit_or_another_corner_is_found(self):
        locked = load("signoff/overquadclock.limits.toml")
        fault = load("tests/faults/dynamics.toml")
        fault["spec"][1]["max"] = 8
        fault["corner"][0]["temp"] = 25
        fault["spec"].append({"name": "bandwidth_wide", "figure": "model.bandwidth_max_mhz", "max": 9})
        self.assertEqual(len(differences(fault, locked)), 3)

    def test_empty_configuration_is_found(self):
        self.assertEqual(differences({}, load("signoff/overquadclock.limits.toml")), ["no row or no corner"])


if __name__ == "__main__":
    unittest.main()
