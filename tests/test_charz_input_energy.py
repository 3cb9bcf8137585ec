# ----------------------------------------------------------------------------------------
# test_charz_input_energy.py  Input-edge energy against a second simulation
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from uvring import kitgates
from uvring.charz import measure, runner
from uvring.charz.characteriser import characterise

# The sign-off's arcs check compares input-pin energy within a loose bound (the statetable
# Liberty trial saw 0.16 fJ pass against 1.51 fJ), so the figure is checked here against a
# deck written apart from charz: one copy of the three-gate kit C2 at tt, A falling and rising
# with B = 1 and Q = 1 (its first nand2 switches), from the operating point with A high, a 1 ps step against charz's 5 ps, 1 ns
# windows against charz's 0.8 ns, and its own sums. The two must agree within 10%: the
# windows and steps differ, and a lost edge or a sign error is 50% or more.
BOUND = 0.10
TRANSITION_PS = 33.0
LOAD_FF = 2.5
WINDOW_PS = 1000.0
QUIET_PS = 200.0


def second_simulation(folder, netlist, cell, corner, initial: int) -> float:
    """Rise plus fall energy of A in fJ with B = 1 and Q = 1, A starting at initial, from a
    deck of its own."""
    vdd, ramp = corner.vdd, TRANSITION_PS / 0.6
    t1, t2, stop = WINDOW_PS, 2 * WINDOW_PS, 3 * WINDOW_PS
    a0, a1 = initial * vdd, (1 - initial) * vdd
    deck = "\n".join([
        f"* {cell}: A down and up with B = 1 and Q = 1, second simulation",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vvdd vdd 0 {vdd:g}",
        f"vb b 0 {vdd:g}",
        f"va a 0 pwl(0 {a0:g} {t1}p {a0:g} {t1 + ramp}p {a1:g} {t2}p {a1:g} {t2 + ramp}p {a0:g})",
        f"x1 a b q vdd 0 {cell}",
        f"cl q 0 {LOAD_FF:g}f",
        f".nodeset v(q)={vdd:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 1p {stop}p 0 1p",
        f"wrdata second{initial}.data v(q) i(vvdd)",
        ".endc",
        ".end", ""])
    name = f"second{initial}"
    runner.run(folder, name, deck, [f"{name}.data"])
    data = measure.read_tran(folder / f"{name}.data", ["v(q)", "i(vvdd)"], stop * 1e-12)
    t, supply = data["time"], [-i for i in data["i(vvdd)"]]
    assert min(data["v(q)"]) > 0.9 * vdd, "Q moved: the state is not still"

    def charge(begin_ps, end_ps):
        points = [(a, b) for a, b in zip(t, supply) if begin_ps * 1e-12 <= a <= end_ps * 1e-12]
        return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))

    total = 0.0
    for begin, end in ((t1, t2), (t2, stop)):
        leak = charge(begin - QUIET_PS, begin) / (QUIET_PS * 1e-12)
        total += vdd * (charge(begin, end) - leak * (end - begin) * 1e-12)
    return total * 1e15


def test_input_energy_against_a_second_simulation(tmp_path, capsys):
    form = kitgates.THREE
    netlist = kitgates.write_form(form, tmp_path / "form")
    corner = runner.corners()["tt"]
    result = characterise(form.cell, "C2", netlist, "tt", [TRANSITION_PS], [LOAD_FF], jobs=1,
                          build=tmp_path / "charz", echo=lambda line: None, parts=("pins",))
    ours = {e["pin_edge"]: e["points"][0]["energy_fJ"] for e in result["input_energy"]
            if e["pin"] == "A" and e["side"] == {"B": 1} and e["q"] == 1}
    assert set(ours) == {"rise", "fall"}, result["input_energy"]

    folder = runner.prepare(tmp_path / "second", runner.kit_files())
    second = second_simulation(folder, netlist.resolve(), form.cell, corner, 1)
    charz_sum = ours["rise"] + ours["fall"]
    with capsys.disabled():
        print(f"\n{form.cell}, tt, A with B = 1 and Q = 1, {TRANSITION_PS:g} ps, {LOAD_FF:g} fF: "
              f"rise plus fall energy, charz {charz_sum:.4f} fJ, second simulation {second:.4f} fJ")
    assert second > 0.1, "the second simulation gives no energy to compare with"
    assert abs(charz_sum / second - 1) <= BOUND, (charz_sum, second)
