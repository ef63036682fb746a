# ==============================================================================
# ami_load.py
# pyibis-ami loads the transmitter library and its parameters
# ==============================================================================
import sys

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

UI = 1.0 / 12e9
SAMPLES_PER_UI = 64
SAMPLE = UI / SAMPLES_PER_UI


def fail(text):
    print(f"ami_load: {text}", file=sys.stderr)
    sys.exit(1)


def recorded(path):
    """fir_pre and fir_post of a bench blocks record"""
    taps = {}
    for line in open(path, encoding="utf-8"):
        words = line.split()
        if len(words) == 3 and words[0] in ("fir_pre", "fir_post") and words[1] == "=":
            taps[words[0]] = int(words[2])
    if len(taps) != 2:
        fail(f"{path} holds no fir_pre and fir_post")
    return taps


def main():
    if len(sys.argv) != 6:
        fail("usage: ami_load.py LIBRARY AMI_FILE BLOCKS_TT BLOCKS_SS BLOCKS_FF")
    library, ami_file = sys.argv[1:3]
    records = dict(zip(("typ", "min", "max"), (recorded(path) for path in sys.argv[3:6])))

    # parameter file, at each corner
    with open(ami_file, encoding="utf-8") as text:
        config = AMIParamConfigurator(text.read())
    if config.ami_parsing_errors:
        fail(f"{ami_file}: {config.ami_parsing_errors}")
    for corner, taps in records.items():
        config.sim_corner = corner
        params = config.input_ami_params
        if (params["chosen_pre"], params["chosen_post"]) != (taps["fir_pre"], taps["fir_post"]) \
                or params["tap_setting"] != "chosen":
            fail(f"corner {corner}: parameters sent are {params}, the record {taps}")
    config.sim_corner = "typ"
    params = config.input_ami_params
    ratio = params["msb_lsb_ratio"]

    # Init on a unit impulse gives the chosen cursors, pre-cursor first
    impulse = np.zeros(16 * SAMPLES_PER_UI)
    impulse[SAMPLES_PER_UI] = 1.0 / SAMPLE
    init = AMIModelInitializer(params, info_params=config.info_ami_params)
    init.sample_interval = SAMPLE
    init.bit_time = UI
    init.channel_response = impulse
    model = AMIModel(library)
    model.initialize(init)
    out = np.array(model.initOut) * SAMPLE
    cursors = out[SAMPLES_PER_UI::SAMPLES_PER_UI][:4]
    expected = np.array([-params["chosen_pre"], 20 - params["chosen_pre"] - params["chosen_post"],
                         -params["chosen_post"], 0]) / 20
    if not np.allclose(cursors, expected, atol=1e-12):
        fail(f"Init cursors {cursors}, expected {expected}; message {model.msg}")

    # GetWave on a lone level-1 symbol: the LSB group's share and cursors
    levels = np.array([-0.5, -1 / 6, 1 / 6, 0.5])
    symbols = np.zeros(12, dtype=int)
    symbols[4] = 1
    wave, _, _ = model.getWave(levels[symbols].repeat(SAMPLES_PER_UI), bits_per_call=5)
    model.initialize(init)
    base, _, _ = model.getWave(levels[np.zeros(12, dtype=int)].repeat(SAMPLES_PER_UI), bits_per_call=5)
    per_ui = (wave - base)[SAMPLES_PER_UI // 2::SAMPLES_PER_UI]
    share = 1 / (1 + ratio)
    if not np.allclose(per_ui[4:7], share * expected[:3], atol=1e-12):
        fail(f"GetWave lone LSB symbol {per_ui[4:7]}, expected {share * expected[:3]}")
    print(f"ami_load: Init cursors {cursors[:3]}, GetWave LSB symbol {per_ui[4:7]}, ratio {ratio}")


if __name__ == "__main__":
    main()
