import re

import pytest

from rinsetrim import sequence

PACKAGE = """`timescale 1ns / 1ps

package rinsetrim_pkg;

    localparam int BIAS_CLOCKS = 30;
    localparam int RUN_CLOCKS  = 25;
    localparam int RUN_SAMPLE_LAST = 22;

    // a comment with 2'd0: return 6'd99;
    function automatic logic [5:0] wake_clocks(input logic [1:0] range_sel);
        case (range_sel)
            2'd0:    return 6'd11;
            2'd1:    return 6'd10;
            default: return 6'd8;
        endcase
    endfunction

endpackage
"""


def test_known_package():
    timing = sequence.parse(PACKAGE)
    assert timing.bias_clocks == 30
    assert timing.run_clocks == 25
    assert timing.run_sample_last == 22
    assert timing.wake_clocks == (11, 10, 8, 8)
    assert timing.first_slot_clock == 33
    assert [timing.ready_clock(code) for code in range(4)] == [209, 193, 161, 161]
    assert timing.sample_clocks(3) == 6


def test_deck_params(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text(PACKAGE)
    out = tmp_path / "timing.spice"
    assert sequence.main(["--package", str(package), "--out", str(out)]) == 0
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\d+)$", out.read_text()))
    assert params["bias_clocks"] == "30"
    assert params["first_slot_clock"] == "33"
    assert params["wake_clocks3"] == "8"
    assert params["wake_sample_clocks3"] == "6"
    assert params["ready_clock0"] == "209"


def test_repository_package():
    timing = sequence.load()
    assert timing.ready_clock(3) == sequence.SYNC_CLOCKS + timing.bias_clocks + 16 * timing.wake_clocks[3]


@pytest.mark.parametrize("broken", [
    PACKAGE.replace("    localparam int BIAS_CLOCKS = 30;\n", ""),
    PACKAGE.replace("BIAS_CLOCKS = 30", "BIAS_CLOCKS = 3O"),
    PACKAGE.replace("RUN_SAMPLE_LAST = 22", "RUN_SAMPLE_LAST = 2 * 11"),
    PACKAGE.replace("            default: return 6'd8;\n", ""),
    PACKAGE.replace("2'd1:    return 6'd10;", "2'd1:    return six;"),
    PACKAGE.replace("2'd1:", "2'd0:"),
    PACKAGE.replace("wake_clocks(", "slot_clocks("),
    PACKAGE.replace("6'd11", "6'd2"),
    PACKAGE.replace("RUN_CLOCKS  = 25", "RUN_CLOCKS  = 80"),
])
def test_garbled_package_fails(broken):
    with pytest.raises(sequence.SequenceError):
        sequence.parse(broken)


def test_missing_file_fails(tmp_path, capsys):
    assert sequence.main(["--package", str(tmp_path / "none.sv"), "--out", str(tmp_path / "timing.spice")]) == 1
    assert "sequence:" in capsys.readouterr().err
    assert not (tmp_path / "timing.spice").exists()
