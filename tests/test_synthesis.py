"""Synthesis against the platform"""

import subprocess

import pytest

from wanderbits import build

PLATFORM = build.ROOT / "build" / "platform"
DUAL_EDGE = ["wb_detff_1", "wb_pulselatch_1"]

REGISTER = """module one_register (input wire clk, input wire d, output reg q);
    always @(posedge clk) q <= d;
endmodule
"""


def setting(name, platform=None):
    """A variable of the platform's config.mk, as make expands it."""
    platform = platform or PLATFORM
    config = platform / "config.mk"
    if not config.is_file():
        raise FileNotFoundError(f"no platform at {platform}; run make platform")
    result = subprocess.run(
        ["make", "-s", "-f", str(config), f"PLATFORM_DIR={platform}", "--eval", "show-%: ; @echo $($*)",
         f"show-{name}"], capture_output=True, text=True, check=True)
    return result.stdout.split()


def synthesise(folder, liberty, dont_use, after=""):
    """Yosys maps the register as the flow's synthesis does: dfflibmap with the platform's DONT_USE_CELLS."""
    source = folder / "one_register.v"
    source.write_text(REGISTER)
    options = " ".join(f"-dont_use {cell}" for cell in dont_use)
    script = f"read_verilog {source}; synth -top one_register; dfflibmap -liberty {liberty} {options}; {after}"
    print(f"yosys: {script}", flush=True)
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)


def platform_liberty():
    files = [path for path in setting("LIB_FILES") if path.endswith(".lib")]
    assert files, "the platform names no Liberty file"
    return files[0]


def test_synthesis_platform_keeps_the_dual_edge_cells_out():
    assert set(DUAL_EDGE) <= set(setting("DONT_USE_CELLS"))


def test_synthesis_refuses_a_rising_edge_register(tmp_path):
    result = synthesise(tmp_path, platform_liberty(), setting("DONT_USE_CELLS"))
    assert result.returncode != 0, "Yosys mapped a rising-edge register onto the platform"
    assert "cannot be legalized" in result.stderr + result.stdout


def test_synthesis_maps_onto_the_dual_edge_cell_without_the_list(tmp_path):
    result = synthesise(tmp_path, platform_liberty(), [], after="select -assert-count 1 t:wb_detff_1")
    assert result.returncode == 0, result.stderr


def test_synthesis_needs_a_platform(tmp_path):
    with pytest.raises(FileNotFoundError, match="no platform"):
        setting("DONT_USE_CELLS", tmp_path / "nokit")
