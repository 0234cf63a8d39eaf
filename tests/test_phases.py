import pytest

from rimpix import phases


def test_parse_edges_reads_every_phase():
    text = "start\n" + "".join(f"edge 0.100 {name} 0\n" for name in phases.PHASES) + "edge 10.100 rst 1\n"
    edges = phases.parse_edges(text)
    assert edges["rst"] == [(0.1, 0), (10.1, 1)]


def test_parse_edges_takes_known_start_levels():
    text = "start rst=1 fsh=x\n" + "".join(f"edge 0.100 {name} 0\n" for name in phases.PHASES[1:])
    text += "edge 30.100 rst 0\n"
    edges = phases.parse_edges(text)
    assert edges["rst"] == [(0.0, 1), (30.1, 0)]
    assert edges["fsh"] == [(0.1, 0)]


def test_parse_edges_refuses_garbled_start_line():
    text = "start rst=2\n" + "".join(f"edge 0.100 {name} 0\n" for name in phases.PHASES)
    with pytest.raises(ValueError):
        phases.parse_edges(text)


def test_parse_edges_refuses_garbled_line():
    text = "".join(f"edge 0.100 {name} 0\n" for name in phases.PHASES) + "edge 10.100 rst x\n"
    with pytest.raises(ValueError):
        phases.parse_edges(text)


def test_parse_edges_refuses_missing_phase():
    text = "".join(f"edge 0.100 {name} 0\n" for name in phases.PHASES if name != "sar")
    with pytest.raises(ValueError):
        phases.parse_edges(text)


def test_pwl_delays_and_ramps_each_change():
    text = phases.pwl([(0.1, 0), (10.1, 1), (30.1, 0)])
    assert text == "0.000n 0 10.120n 0 10.320n {vdd} 30.120n {vdd} 30.320n 0"


def test_pwl_starts_at_a_level_set_at_zero():
    text = phases.pwl([(0.0, 1), (30.1, 0), (180.1, 1)])
    assert text == "0.000n {vdd} 30.120n {vdd} 30.320n 0 180.120n 0 180.320n {vdd}"


def test_sequencer_frame_from_rtl():
    # rst from power-up to 20 ns of the first frame, then from the end of each SAR sample to 20 ns of the next
    # frame; the flip at 80 ns, inj only in test mode
    edges = phases.parse_edges(phases.run_sequencer(["rtl/sequencer.sv", "benches/lib/phases_tb.sv"], False))
    rises = {name: [time for time, level in events if level == 1] for name, events in edges.items()}
    falls = {name: [time for time, level in events if level == 0] for name, events in edges.items()}
    assert edges["rst"][0] == (0.0, 1)
    assert rises["rst"][1:3] == [pytest.approx(180.1), pytest.approx(380.1)]
    assert falls["rst"][:2] == [pytest.approx(30.1), pytest.approx(230.1)]
    assert falls["sar"][1] == pytest.approx(180.1)
    assert rises["phb"][0] == pytest.approx(80.1)
    assert rises["sar"][0] == pytest.approx(140.1)
    assert rises["inj"] == []
    test_edges = phases.parse_edges(phases.run_sequencer(["rtl/sequencer.sv", "benches/lib/phases_tb.sv"], True))
    assert [t for t, level in test_edges["inj"] if level == 1][0] == pytest.approx(70.1)
