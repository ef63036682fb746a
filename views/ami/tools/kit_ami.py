# ==============================================================================
# kit_ami.py
# The kit's AMI library run by pyibis-ami
# ==============================================================================
import logging
import sys
from importlib.metadata import version
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ibis.file import IBISModel

UI = 1.0 / 12e9
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
SENT = ("tap_setting", "chosen_pre", "chosen_post", "msb_lsb_ratio")


class Collector(logging.Handler):
    def __init__(self):
        super().__init__(level=logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def fail(message):
    print(f"kit_ami: {message}", file=sys.stderr)
    sys.exit(1)


def read_samples(path):
    header, values = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            words = line[1:].split(None, 1)
            if words:
                header[words[0]] = words[1].strip() if len(words) > 1 else ""
        elif line.strip():
            try:
                values.append(float(line))
            except ValueError:
                fail(f"{path}:{number}: '{line}' is not a number")
    if not values or "step_s" not in header:
        fail(f"{path}: no samples or no step_s")
    return header, np.array(values)


def write_samples(path, header, values):
    lines = [f"# {name} {value}" for name, value in header.items()]
    lines += [f"{value:.10g}" for value in values]
    path.write_text("\n".join(lines) + "\n")


def main(kit, corner, impulse_file, out, stimuli):
    if version("pyibis-ami") != "10.0.0":
        fail(f"pyibis-ami {version('pyibis-ami')} is installed, not 10.0.0")
    if corner not in COLUMNS:
        fail(f"corner {corner} is not tt, ss or ff")
    collector = Collector()
    logging.getLogger().addHandler(collector)

    # kit files as the IBIS file names them
    ibis = IBISModel(str(kit / "lufrel.ibs"))
    if ibis.ibis_parsing_errors != "Success!":
        fail(f"lufrel.ibs: {ibis.ibis_parsing_errors}")
    for named in (ibis.dll_path, ibis.ami_path):
        if named is None or not named.is_file():
            fail(f"lufrel.ibs names {named}, which the kit lacks")
    config = AMIParamConfigurator(ibis.ami_path.read_text(encoding="utf-8"))
    if config.ami_parsing_errors:
        fail(f"{ibis.ami_file}: {config.ami_parsing_errors}")
    config.sim_corner = COLUMNS[corner]
    params = config.input_ami_params
    for name in SENT:
        if name not in params:
            fail(f"{ibis.ami_file} sends no {name}")

    # Init on the kit's channel
    header, impulse = read_samples(impulse_file)
    step = float(header["step_s"])
    init = AMIModelInitializer(params, info_params=config.info_ami_params)
    init.sample_interval = step
    init.bit_time = UI
    init.channel_response = impulse
    model = AMIModel(str(ibis.dll_path))
    model.initialize(init)
    text = model.msg.decode(errors="replace") if isinstance(model.msg, bytes) else str(model.msg)
    message = " ".join(text.split())
    sent = {name: params[name] for name in SENT}
    out.mkdir(parents=True, exist_ok=True)
    write_samples(out / "init.txt", {"step_s": step, **sent, "message": message}, np.array(model.initOut))

    # GetWave on each stimulus, from a fresh Init
    for stimulus in stimuli:
        given, wave = read_samples(stimulus)
        if abs(float(given["step_s"]) - step) > 1e-6 * step:
            fail(f"{stimulus}: its sample interval is not the impulse response's")
        model.initialize(init)
        output, _, _ = model.getWave(wave, bits_per_call=16)
        if len(output) != len(wave):
            fail(f"{stimulus}: GetWave returned {len(output)} samples for {len(wave)}")
        write_samples(out / f"getwave_{stimulus.name}", {"step_s": step, **sent}, output)

    print(f"kit_ami: {ibis.dll_file} at {COLUMNS[corner]}, {sent}; AMI_Init says '{message}'", file=sys.stderr)
    for text in collector.messages:
        print(f"kit_ami: pyibis-ami warned: {text}", file=sys.stderr)
    print(f"ami_loader_warnings = {len(collector.messages)}")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        fail("usage: kit_ami.py KIT CORNER IMPULSE OUT_FOLDER [STIMULUS ...]")
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), Path(sys.argv[4]), [Path(a) for a in sys.argv[5:]])
