import math
import statistics
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
INPUTS_MV = [50.098, 19.629, 96.000, 104.000, 83.496, 400.8, 91.406, 761.7]
FINE_LSB_UV = 800e3 / 4096
COARSE_LSB_UV = 800e3 / 512
THRESHOLD_UV = 87.5e3


def ideal_word(input_uv, mode="automatic"):
    if mode == "fine" or (mode == "automatic" and input_uv < THRESHOLD_UV):
        return min(max(math.floor(input_uv / FINE_LSB_UV), 0), 511), 0
    return 8 * min(max(math.floor(input_uv / COARSE_LSB_UV), 0), 511) + 4, 1


def params_with(tmp_path, **changes):
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        lines.append(f"{name} {changes.pop(name)!r}" if name in changes else line)
    assert not changes
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def convert(tmp_path, params, inputs_mv, *extra):
    record = tmp_path / "record.txt"
    status = run_model.main(["--params", str(params), "--inputs", ",".join(map(str, inputs_mv)),
                             "--out", str(record), "--workdir", str(tmp_path / "work"), *extra])
    assert status == 0
    return run_model.read_record(record)


def test_codes_at_code_centres(tmp_path):
    conversions = convert(tmp_path, NOMINAL, INPUTS_MV, "--noise", "off")
    assert [c["input_uv"] for c in conversions] == [pytest.approx(1e3 * v) for v in INPUTS_MV]
    assert [(c["code"], c["coarse"]) for c in conversions] == [ideal_word(1e3 * v) for v in INPUTS_MV]


@pytest.mark.parametrize("offset_v, step", [(1.375e-3, 8), (-1.375e-3, -8)])
def test_offset_moves_every_word(tmp_path, offset_v, step):
    # 1.375 mV at the comparator over the attenuation 0.88 is 1.5625 mV at the
    # input, eight fine LSB and one coarse LSB
    conversions = convert(tmp_path, params_with(tmp_path, offset_v=offset_v), INPUTS_MV, "--noise", "off")
    expected = [ideal_word(1e3 * v) for v in INPUTS_MV]
    assert [c["code"] - code for c, (code, _) in zip(conversions, expected)] == [step] * 8
    assert [c["coarse"] for c in conversions] == [coarse for _, coarse in expected]


@pytest.mark.parametrize("pedestal_v, step", [(343.75e-6, -2), (-343.75e-6, 2)])
def test_pedestal_moves_fine_words(tmp_path, pedestal_v, step):
    # 343.75 uV on the top plates over the attenuation 0.88 is 390.6 uV at the
    # input, two fine LSB and a quarter of a coarse LSB, which leaves the coarse
    # words at their code centres; a pedestal raises v(topp) as a lower input would
    conversions = convert(tmp_path, params_with(tmp_path, pedestal_v=pedestal_v), INPUTS_MV, "--noise", "off")
    expected = [ideal_word(1e3 * v) for v in INPUTS_MV]
    assert [(c["code"] - code, c["coarse"]) for c, (code, _) in zip(conversions, expected)] == \
        [(step, 0)] * 2 + [(0, 1)] * 2 + [(step, 0)] + [(0, 1)] * 3


def test_pedestal_and_offset_cancel(tmp_path):
    # both act at the comparator input, the offset against v(topp) - v(topn)
    params = params_with(tmp_path, pedestal_v=1.375e-3, offset_v=1.375e-3)
    conversions = convert(tmp_path, params, INPUTS_MV, "--noise", "off")
    assert [(c["code"], c["coarse"]) for c in conversions] == [ideal_word(1e3 * v) for v in INPUTS_MV]


@pytest.mark.parametrize("changes, low, high", [
    ({"noise_v": 200e-6, "top_capacitance_p_f": 1.0, "top_capacitance_n_f": 1.0}, 0.8, 1.2),
    ({"noise_v": 0.0, "top_capacitance_p_f": 2.071e-13, "top_capacitance_n_f": 2.071e-13}, 1.0, 1.45)])
def test_noise_spreads_codes(tmp_path, changes, low, high):
    # 200 uV rms at the comparator from either source, 1.16 fine LSB at the input;
    # the kT/C draw gives a spread of about 1.2 LSB, the comparator about 1.0 LSB,
    # because its draws matter only at the few decisions with a small residue
    params = params_with(tmp_path, **changes)
    conversions = convert(tmp_path, params, [50.098] * 600, "--seed", "7")
    assert low < statistics.pstdev(c["code"] for c in conversions) < high
    again = convert(tmp_path, params, [50.098] * 600, "--seed", "7")
    assert again == conversions


def reference_word(input_uv, weights, vrh, vrf, vrl):
    """The plan's equation and the search of doc/logic.rst, with the margin of the
    closest decision."""
    signal = 1e-6 * input_uv
    total = sum(weights)
    margins = []

    def decide(hi, coarse):
        vrefh = vrh if coarse else vrf
        top_difference = sum(w * ((vrefh if bit else vrl) - vrl) for w, bit in zip(weights, hi)) \
            - total * signal
        margins.append(abs(top_difference))
        return top_difference < 0

    coarse = decide([1, 1, 1] + [0] * 7, False)
    kept = [0] * 10
    for bit in range(9):
        trial = list(kept)
        trial[bit] = 1
        if decide(trial, coarse):
            kept = trial
    result = int("".join(map(str, kept[:9])), 2)
    return (8 * result + 4 if coarse else result), int(coarse), min(margins)


def test_unequal_weights_follow_the_equation(tmp_path):
    # every group off binary by its own amount and the dummy twice the unit, so a
    # swapped or misplaced group moves some code; vinn away from vrl checks the BN step
    weights = [0.4444, 0.2178, 0.1122, 0.0539, 0.0281, 0.01351, 0.00701, 0.00339, 0.00175, 0.0035]
    names = ["weight_bp8", "weight_bp7", "weight_bp6", "weight_bp5", "weight_bp4",
             "weight_bp3", "weight_bp2", "weight_bp1", "weight_bp0", "weight_bpd"]
    params = params_with(tmp_path, vrh_v=0.98, vinn_v=0.25, **dict(zip(names, weights)))
    inputs_mv = [round(3.0 + 19.7 * step, 3) for step in range(41)]
    expected = [reference_word(1e3 * v, weights, 0.98, 0.3, 0.2) for v in inputs_mv]
    assert min(margin for *_, margin in expected) > 1e-6
    conversions = convert(tmp_path, params, inputs_mv, "--noise", "off")
    assert [(c["code"], c["coarse"]) for c in conversions] == [word[:2] for word in expected]
    assert len({word[:2] for word in expected}) == 41


def test_forced_modes_each_act_on_their_own_conversion(tmp_path):
    # modes that change at every conversion, so a mode taken one conversion late
    # moves words; 98.93 mV fine only is 506 and 10.16 mV coarse only is B = 6
    inputs_mv = [50.098, 89.94, 98.93, 10.16, 700.78, 98.93, 50.098, 110.0, 10.16, 91.406]
    modes = ["automatic", "fine", "fine", "coarse", "coarse", "automatic", "coarse", "fine",
             "automatic", "automatic"]
    record = tmp_path / "record.txt"
    run_model.run_inputs(NOMINAL, inputs_mv, record, noise=False, workdir=tmp_path / "work", modes=modes)
    words = [(c["code"], c["coarse"]) for c in run_model.read_record(record)]
    assert words == [ideal_word(1e3 * v, mode) for v, mode in zip(inputs_mv, modes)]
    assert words[2] == (506, 0) and words[3] == (6 * 8 + 4, 1) and words[7] == (511, 0)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.run_inputs(NOMINAL, [50.098], tmp_path / "record.txt", noise=False,
                             workdir=tmp_path / "work", modes=["manual"])


def test_short_sine_follows_its_input(tmp_path):
    record = tmp_path / "sine.txt"
    status = run_model.main(["--params", str(NOMINAL), "--sine", "-12", "112", "--conversions", "2000",
                             "--noise", "off", "--out", str(record), "--workdir", str(tmp_path / "work")])
    assert status == 0
    header, conversions = run_model.load_record(record)
    assert (header["kind"], header["conversions"], math.gcd(header["cycles"], 2000)) == ("sine", 2000, 1)
    # inputs within 1 uV of a transition may fall either way after rounding
    checked = 0
    for conversion in conversions:
        remainder = conversion["input_uv"] % FINE_LSB_UV
        if min(remainder, FINE_LSB_UV - remainder) > 1:
            assert (conversion["code"], conversion["coarse"]) == ideal_word(conversion["input_uv"])
            checked += 1
    assert checked > 1900


@pytest.mark.parametrize("drop, text", [("weight_bpd", None), ("pedestal_v", None), (None, "noise_v 1O0e-6")])
def test_bad_params_fail(tmp_path, capsys, drop, text):
    lines = NOMINAL.read_text().splitlines()
    lines = [line for line in lines if not line.startswith(drop)] if drop \
        else [text if line.startswith("noise_v") else line for line in lines]
    params = tmp_path / "bad.txt"
    params.write_text("\n".join(lines) + "\n")
    status = run_model.main(["--params", str(params), "--inputs", "50.098", "--out",
                             str(tmp_path / "record.txt"), "--workdir", str(tmp_path / "work")])
    assert status == 1
    assert "run_model:" in capsys.readouterr().err
    assert not (tmp_path / "record.txt").exists()
