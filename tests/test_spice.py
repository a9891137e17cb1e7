import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prescaler import edges, sens, spice, trim  # noqa: E402
from prescaler.measure import MeasureError  # noqa: E402

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


@pytest.mark.parametrize("ratio, mc", [(4, "Vmc mc_req 0 0"), (5, "Vmc mc_req 0 {vdd}")])
def test_stimulus(ratio, mc):
    text = spice.stimulus("h.spice", "c.spice", "3e+09", "0.3", ratio, 2e-9)
    assert text.splitlines()[:4] == [".include h.spice", ".include c.spice",
                                     ".param fin=3e+09 amp=0.3", ".include bench/harness.spice"]
    assert "Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})\n" in text
    assert text.endswith(mc)


@pytest.mark.parametrize("name, main", [
    ("prescaler.edges", lambda: edges.main(["--ratio", "4"])),
    ("prescaler.sens", lambda: sens.main(["--ratio", "5"])),
    ("prescaler.trim", trim.main),
])
def test_bench_fails_outside_signoff(monkeypatch, capsys, name, main):
    for variable in SIGNOFF:
        monkeypatch.delenv(variable, raising=False)
    assert main() == 1
    assert capsys.readouterr().err.startswith(f"{name}: 'SIGNOFF_HEADER' is not set")


def test_command_bench_reports_a_measure_error(monkeypatch, tmp_path, capsys):
    for variable, value in zip(SIGNOFF, ("h.spice", "c.spice", str(tmp_path), "1.2")):
        monkeypatch.setenv(variable, value)
    monkeypatch.setattr(spice, "write_spiceinit", lambda folder: None)

    def body(header, netlist, folder, vdd):
        assert (header, netlist, folder, vdd) == ("h.spice", "c.spice", str(tmp_path), 1.2)
        raise MeasureError("no lock")

    assert spice.command_bench("prescaler.bench", body) == 1
    assert capsys.readouterr().err == "prescaler.bench: no lock\n"
    assert spice.command_bench("prescaler.bench", lambda *environment: 0) == 0


def test_ratio_option():
    assert spice.ratio_option("prescaler.bench", ["--ratio", "5"]) == 5
    with pytest.raises(SystemExit):
        spice.ratio_option("prescaler.bench", ["--ratio", "3"])
