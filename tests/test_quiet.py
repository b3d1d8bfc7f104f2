import pytest

from pecan_listen import quiet

VDD = 1.2
LSB = VDD / 1024


def reading(code_i, code_q, top_i=0.0, top_q=0.0):
    return {"code_i": code_i, "code_q": code_q, "ovf": 0.0, "energy": 0.0, "valid_time": 2.6e-6,
            "top_i": top_i, "top_q": top_q}


def figures_of(values):
    return dict(line.split(" = ") for line in quiet.report(values, VDD))


def test_worse_path_sets_the_offset():
    result = figures_of(reading(124, 128, top_i=3.1 * LSB, top_q=-0.2 * LSB))
    assert float(result["distance_i_lsb"]) == pytest.approx(3.5)
    assert float(result["distance_q_lsb"]) == pytest.approx(0.5)
    assert float(result["offset_lsb"]) == pytest.approx(3.5)
    assert float(result["top_i_lsb"]) == pytest.approx(3.1)


def test_either_path_in_either_direction():
    assert float(figures_of(reading(127, 132))["offset_lsb"]) == pytest.approx(4.5)
    assert float(figures_of(reading(122, 127))["offset_lsb"]) == pytest.approx(5.5)
