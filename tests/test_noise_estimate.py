import pytest

import noise_estimate as ne

LOG = """comparator 109.51 uV, kT/C 44.87 uV, quantization 56.38 uV at the input, attenuation 0.8751
noise_uv = {noise}
dr_db = {dr}
"""


def test_known_figure():
    assert ne.dynamic_range(LOG.format(noise=133.27, dr=75.567)) == pytest.approx(75.567)


def test_below_and_above_the_goal_differ():
    low = ne.dynamic_range(LOG.format(noise=193.0, dr=72.35))
    high = ne.dynamic_range(LOG.format(noise=133.27, dr=75.567))
    assert low < ne.GOAL_DB < high


@pytest.mark.parametrize("text", [
    "noise_uv = 133.27\n",
    LOG.format(noise=133.27, dr=75.567) + "dr_db = 72.35\n",
    LOG.format(noise=133.27, dr="nan"),
    LOG.format(noise=133.27, dr="75,567"),
    "",
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises((ne.CheckError, ne.model_parameters.ParameterError)):
        ne.dynamic_range(text)


def test_model_bench_function_is_used():
    params = {f"weight_bp{k}": 2 ** k * 0.875 / 512 for k in range(9)}
    params.update(weight_bpd=0.875 / 512, top_capacitance_p_f=5.6e-12, top_capacitance_n_f=5.6e-12,
                  noise_v=0.0, temperature_c=27.0)
    # kT/C sqrt(kT 2/5.6 pF) / 0.875 = 43.9 uV with 56.4 uV of quantization is 71.5 uV, 80.97 dB
    assert ne.noise_figures(params)["dr_db"] == pytest.approx(80.97, abs=0.02)
    # 170 uV at the comparator is 194.3 uV at the input, 207.0 uV in all, 71.74 dB
    params["noise_v"] = 170e-6
    assert ne.noise_figures(params)["dr_db"] == pytest.approx(71.74, abs=0.02)
