"""Tests of model/isf.py's shared kicks and saved states: the split kick plan, the twin's state written
onto copies, the kick deck's copies and the joining of a kind's copies by phase."""


import numpy as np
import pytest

from model import isf, measure


def test_split_plan_spreads_the_phases_evenly_and_keeps_each_copy_spaced():
    T = 250e-12
    per = isf.kick_plan_split(28, T, 2e-9, 6, 4)
    assert [len(t) for t in per] == [7, 7, 7, 7]
    th = np.sort(np.concatenate([np.mod((t - 2e-9) / T, 1.0) for t in per]) * 2 * np.pi)
    gaps = np.diff(np.append(th, th[0] + 2 * np.pi))
    assert gaps.max() == pytest.approx(2 * np.pi / 28, rel=1e-6)      # an even grid, every gap alike
    for t in per:                                                       # a copy's kicks: 6 periods apart or more
        assert np.all(np.diff(t) >= 6 * T * (1 - 1e-9))
        assert np.all(np.diff(t) < 7 * T)
    # the whole stretch is a quarter of one copy's: 7 kicks of about 6 periods, not 28
    assert max(t[-1] for t in per) - 2e-9 < 7 * 6 * T + T


def test_split_plan_refuses_too_few_kicks_or_too_close():
    with pytest.raises(isf.IsfError):
        isf.kick_plan_split(3, 1.0, 0.0, 6, 4)
    with pytest.raises(isf.IsfError):
        isf.kick_plan_split(28, 1.0, 0.0, 1, 4)


def test_copy_tags_and_per_copy_times():
    assert isf.copy_tags("p0", 1) == ["kp0"]
    assert isf.copy_tags("vreg", 3) == ["kvrega", "kvregb", "kvregc"]
    one = isf._per_copy(np.array([1.0, 2.0]), 1)
    assert len(one) == 1 and np.allclose(one[0], [1.0, 2.0])
    with pytest.raises(isf.IsfError):
        isf._per_copy([np.array([1.0]), np.array([2.0])], 3)


STATE = """* Intermediate Transient Solution
.ic v(vdd) = 0.7
.ic v(cb0) = 0.699
.ic v(tp0) = 0.1
.ic v(tp1) = 0.2
.ic v(tp2) = 0.3
.ic v(tout0) = 0.65
.ic v(tloc2) = 0.05
.ic v(xtdco.n5) = 0.44
.ic v(xto1.a) = 0.33
.ic v(vregt) = 0.448
"""


def test_twin_state_is_written_onto_every_copy(tmp_path):
    src = tmp_path / "wave_state.ic"
    src.write_text(STATE)
    out = isf.twin_state(src, tmp_path / "k.ic", ["kp0a", "rp"]).read_text()
    for tag in ("t", "kp0a", "rp"):
        assert f".ic v({tag}p0) = 0.1" in out and f".ic v({tag}p2) = 0.3" in out
        assert f".ic v({tag}out0) = 0.65" in out and f".ic v({tag}loc2) = 0.05" in out
        assert f".ic v(x{tag}dco.n5) = 0.44" in out and f".ic v(x{tag}o1.a) = 0.33" in out
    assert ".ic v(vdd) = 0.7" in out and ".ic v(cb0) = 0.699" in out     # shared nodes once, as they are
    assert out.count("v(cb0)") == 1
    assert "vregt" not in out                                            # a copy's vreg is its source's


def test_twin_state_refuses_a_state_without_the_twin(tmp_path):
    src = tmp_path / "other.ic"
    src.write_text(".ic v(vdd) = 0.7\n.ic v(p0) = 0.1\n")
    with pytest.raises(isf.IsfError):
        isf.twin_state(src, tmp_path / "k.ic", ["kp0"])
    with pytest.raises(FileNotFoundError):
        isf.twin_state(tmp_path / "missing.ic", tmp_path / "k.ic", ["kp0"])


def test_kick_deck_holds_every_copy_and_its_kicks(tmp_path, monkeypatch):
    monkeypatch.setattr(isf.spice, "header", lambda folder: tmp_path / "h.spice")
    monkeypatch.setattr(isf.spice, "netlist", lambda folder, cells: tmp_path / "c.spice")
    monkeypatch.setattr(isf.spice, "kit_cells", lambda folder, names: tmp_path / "k.spice")
    per = isf.kick_plan_split(8, 250e-12, 2e-9, 6, 2)
    deck, tstop = isf.kick_deck(tmp_path, 0.45, 49, 62, ["p0", "vreg"], per, 1e-15, 20e-3, tmax=1.25e-12,
                                tail=2e-9, copies=2, ic=tmp_path / "s.ic")
    assert tstop == pytest.approx(max(t[-1] for t in per) + 2e-9)
    for tag in ("kp0a", "kp0b", "kvrega", "kvregb"):
        assert f"X{tag}dco " in deck and f"v({tag}p0)" in deck
    assert "Ikp0a 0 kp0ap0 pwl(" in deck and "Ikp0b 0 kp0bp0 pwl(" in deck
    assert "start 0" not in deck and "Itstart" not in deck             # from the saved state: no start kick
    assert f".include {tmp_path / 's.ic'}" in deck
    # without a state each copy gets its start kick, and one copy keeps the old names
    deck1, _ = isf.kick_deck(tmp_path, 0.45, 49, 62, ["p0"], per[0], 1e-15, 20e-3)
    assert "Itstart" in deck1 and "Ikpstart" not in deck1 and "Xkp0dco " in deck1


def test_analyse_kicks_joins_copies_by_phase():
    # a twin at 4 GHz and two kicked copies of one kind: each kick delays the copy's later edges by an
    # amount set by its phase (a known ISF): the joined result holds every kick, sorted by phase
    T, vreg = 250e-12, 0.45
    t = np.arange(0, 16e-9, 0.5e-12)
    per = isf.kick_plan_split(8, T, 2e-9, 6, 2)
    gamma = lambda th: 0.3 + np.cos(th)                   # noqa: E731
    q, q_max = 1e-15, 1e-13

    def wave(shifts):
        ph = 2 * np.pi * t / T
        for tk, dt in shifts:
            ph = ph - 2 * np.pi * dt / T * (t > tk + T)
        return vreg / 2 + 0.2 * np.sin(ph)

    data = {"time": t, "v(tp0)": wave([]), "i(Vregt)": np.full(t.size, -3e-3)}
    e_twin = measure.crossings(t, data["v(tp0)"], vreg / 2, "rise")
    t_ref = float(e_twin[np.searchsorted(e_twin, 2e-9 - 1e-9)])
    for tag, tk in zip(isf.copy_tags("p0", 2), per):
        th = 2 * np.pi * np.mod((tk - t_ref) / T, 1.0)
        dphi = gamma(th) * q / q_max
        data[f"v({tag}p0)"] = wave(list(zip(tk, -dphi * T / (2 * np.pi))))
    res = isf.analyse_kicks(data, vreg, ["p0"], per, q, 20e-3, 3e-12, 2e-9, copies=2)
    g = res["isf"]["p0"]
    assert len(g["theta"]) == 8 and np.all(np.diff(g["theta"]) > 0)
    q_max_read = res["q_max_c"]
    # gamma is dphi q_max_read / q: compare its shape (scaled by the read q_max) with the known one
    got = np.array(g["gamma"]) * q_max / q_max_read
    assert np.allclose(got, gamma(np.array(g["theta"])), atol=0.05)
