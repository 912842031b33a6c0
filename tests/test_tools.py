import csv
import os

from dipsha import mcrecord, stress

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_mismatch_table_keeps_every_sample(tmp_path):
    out = tmp_path / "mc.csv"
    assert mcrecord.main(["mcrecord", os.path.join(CASES, "mc"), str(out)]) == 0
    rows = list(csv.DictReader(open(out)))
    assert [row["sample"] for row in rows] == ["1", "2"]
    assert float(rows[1]["skew_trim_ps"]) == 4.2 and float(rows[0]["skew_signed_ps"]) == -3.1
    assert rows[0]["skew_trimmed_signed_ps"] == "" and float(rows[1]["skew_trimmed_signed_ps"]) == -4.2


def test_mismatch_table_fails_on_a_missing_figure(tmp_path):
    assert mcrecord.main(["mcrecord", os.path.join(CASES, "mc_garbled"), str(tmp_path / "mc.csv")]) == 1
    assert mcrecord.main(["mcrecord", os.path.join(CASES, "absent"), str(tmp_path / "mc.csv")]) == 1


def test_sampler_nets_resolve_through_the_levels_above():
    cells = stress.subcircuits(stress.LEVELS + [os.path.join(CASES, "sampler_ports.spice")])
    chain = [stress.TOP, ("xsha", "dipsha_sha"), ("xsignal", "dipsha_signal"), ("xsy", "dipsha_sampler")]
    assert stress.resolve(cells, chain, "inp") == "vinp"
    assert stress.resolve(cells, chain, "sump") == "xdut.xsha.xsignal.syp"
    assert stress.resolve(cells, chain, "se_b") == "xdut.xsha.sye_b"
    assert stress.resolve(cells, chain, "vss") == "0"
    assert stress.resolve(cells, chain, "s2gp") == "xdut.xsha.xsignal.xsy.s2gp"


def test_monitor_takes_the_bootstrapped_nodes_only():
    assert all(stress.BOOTSTRAP.fullmatch(net) for net in ["s1gp", "s3gn", "s2tp", "s1bn"])
    assert not any(stress.BOOTSTRAP.fullmatch(net) for net in ["s1rp", "s3cp", "s2kn", "sump", "s", "vsum"])
