"""Run the converter model's record bench, verilated by make model-binary."""

import hashlib
import subprocess
from pathlib import Path

import numpy as np

from habcom_meas.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "habcom_model_tb.sv", ROOT / "model" / "habcom_adc_model.sv",
           ROOT / "rtl" / "habcom_encoder.sv"]


BINARY = ROOT / "build" / "model" / "Vhabcom_model_tb"
DIGESTS = ROOT / "build" / "model" / "sources.sha256"


def executable():
    """The verilated record bench, which must have been built from the sources as they are now."""
    if not BINARY.is_file() or not DIGESTS.is_file():
        raise MeasurementError(f"{BINARY.relative_to(ROOT)} is missing, run make model-binary first")
    built = {}
    for line in DIGESTS.read_text().splitlines():
        digest, _, name = line.partition("  ")
        built[name] = digest
    for source in SOURCES:
        name = str(source.relative_to(ROOT))
        if built.get(name) != hashlib.sha256(source.read_bytes()).hexdigest():
            raise MeasurementError(f"{BINARY.relative_to(ROOT)} was not built from the present {name}, "
                                   "run make model-binary again")
    return BINARY


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def run_record(executable, folder, name, parameters, record):
    """Run one record and return its (index, code) pairs."""
    folder = Path(folder)
    output = folder / f"{name}.codes"
    output.unlink(missing_ok=True)
    command = [str(executable), *plusargs(parameters), *plusargs(record[1]), f"+record={record[0]}",
               f"+output={output.name}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode != 0 or "FATAL" in log or f"RECORD {record[0]}" not in log:
        raise MeasurementError(f"the model's {name} record failed (exit {result.returncode}), see {name}.log")
    try:
        data = np.loadtxt(output, dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {output.name}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] != int(record[1]["samples"]):
        raise MeasurementError(f"{output.name} holds {data.shape[0]} codes, not {record[1]['samples']}")
    return data[:, 0], data[:, 1]
