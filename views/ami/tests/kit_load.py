# ==============================================================================
# kit_load.py
# View kit read by pyibis-ami, every warning a failure
# ==============================================================================
import logging
import math
import sys
from importlib.metadata import version
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel

UI = 1.0 / 12e9
SAMPLES_PER_UI = 64


class Collector(logging.Handler):
    def __init__(self):
        super().__init__(level=logging.WARNING)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def fail(message):
    print(f"kit_load: {message}", file=sys.stderr)
    sys.exit(1)


def ami_problems(text):
    """Errors and warnings of pyibis-ami's parser, or the exception it raised"""
    try:
        errors, warnings, *_ = parse_ami_file_contents(text)
    except RuntimeError as error:
        return [str(error)]
    return list(errors) + list(warnings)


def main(kit, scratch):
    if version("pyibis-ami") != "10.0.0":
        fail(f"pyibis-ami {version('pyibis-ami')} is installed, not 10.0.0")
    collector = Collector()
    logging.getLogger().addHandler(collector)
    logging.getLogger().setLevel(logging.INFO)

    # IBIS file and the files it names
    ibis = IBISModel(str(kit / "lufrel.ibs"))
    if ibis.ibis_parsing_errors != "Success!":
        fail(f"lufrel.ibs: {ibis.ibis_parsing_errors}")
    for named in (ibis.dll_path, ibis.ami_path):
        if named is None or not named.is_file():
            fail(f"lufrel.ibs names {named}, which the kit lacks")

    # AMI file: the parser's errors and warnings, then the simulator's view
    text = ibis.ami_path.read_text(encoding="utf-8")
    problems = ami_problems(text)
    if problems:
        fail(f"{ibis.ami_file}: {problems}")
    config = AMIParamConfigurator(text)
    if config.ami_parsing_errors:
        fail(f"{ibis.ami_file}: {config.ami_parsing_errors}")
    reserved = config.ami_param_defs["Reserved_Parameters"]
    if reserved["Modulation"].pvalue != "PAM4":
        fail(f"modulation {reserved['Modulation'].pvalue}, not PAM4")
    for name in ("Tx_DCD", "Tx_Dj", "Tx_Rj"):
        if name not in reserved:
            fail(f"{ibis.ami_file} lacks {name}")
        param = reserved[name]
        values = param.pvalue if isinstance(param.pvalue, list) else [param.pvalue]
        if len(values) not in (1, 3) or not all(isinstance(v, float) and math.isfinite(v) and 0 <= v < 20e-12
                                                for v in values):
            fail(f"{name} = {param.pvalue}, not one or three jitters from 0 to 20 ps")
    if reserved["Tx_Rj"].pvalue != 1e-12:
        fail(f"Tx_Rj = {reserved['Tx_Rj'].pvalue}, not the assumed 1 ps")

    # The kit's library loads and Init answers on a unit impulse
    sample = UI / SAMPLES_PER_UI
    impulse = np.zeros(16 * SAMPLES_PER_UI)
    impulse[SAMPLES_PER_UI] = 1.0 / sample
    init = AMIModelInitializer(config.input_ami_params, info_params=config.info_ami_params)
    init.sample_interval = sample
    init.bit_time = UI
    init.channel_response = impulse
    model = AMIModel(str(ibis.dll_path))
    model.initialize(init)
    if not str(model.msg).strip() or "error" in str(model.msg).lower():
        fail(f"AMI_Init says '{model.msg}'")

    # Package file and text
    s4p = (kit / "lufrel_package.s4p").read_text().splitlines()
    data = [line for line in s4p if line.strip() and not line.startswith(("!", "#"))]
    if "# Hz S RI R 50" not in s4p or len(data) < 8 or len(data) % 4:
        fail(f"lufrel_package.s4p has no option line or {len(data)} data lines, not four a frequency")
    readme = (kit / "README.txt").read_text()
    for name in ("lufrel.ibs", ibis.ami_file, ibis.dll_file, "lufrel_package.s4p", "Tx_DCD"):
        if name not in readme:
            fail(f"README.txt does not speak of {name}")

    if collector.messages:
        fail("warnings: " + "; ".join(collector.messages))

    # The checks see a broken or unknown parameter
    scratch.mkdir(parents=True, exist_ok=True)
    if not ami_problems(text.replace("(Tx_Dj ", "(Tx_Dj_Peak ", 1)):
        fail("an unknown reserved parameter passed without a warning")
    if not ami_problems(text.replace("(Usage Info) (Type Float)", "(Usage Info) (Type Float", 1)):
        fail("an unbalanced parameter file passed")
    garbled = scratch / "garbled.ibs"
    garbled.write_text((kit / "lufrel.ibs").read_text().replace("dV/dt_r", "dV/dt_r x", 1))
    try:
        bad = IBISModel(str(garbled))
    except ValueError:
        pass
    else:
        if bad.ibis_parsing_errors == "Success!":
            fail("a garbled IBIS file loaded")

    print(f"kit_load: {ibis.dll_file} and {ibis.ami_file} load; Tx_DCD {reserved['Tx_DCD'].pvalue}, "
          f"Tx_Dj {reserved['Tx_Dj'].pvalue}, Tx_Rj {reserved['Tx_Rj'].pvalue}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: kit_load.py KIT_FOLDER SCRATCH")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
