"""Build and run the converter model's record bench."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from habcom_meas.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "habcom_model_tb.sv", ROOT / "model" / "habcom_adc_model.sv",
           ROOT / "rtl" / "habcom_encoder.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def build(folder):
    """Verilate the record bench into folder/model and return the executable."""
    folder = Path(folder)
    objects = folder / "model"
    shutil.rmtree(objects, ignore_errors=True)
    command = [tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-ZERODLY", "--top-module", "habcom_model_tb", "-Mdir", str(objects), "-j", "1",
               "-CFLAGS", "-O1", *map(str, SOURCES)]
    environment = dict(os.environ, MAKEFLAGS="-j1")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    executable = objects / "Vhabcom_model_tb"
    if result.returncode != 0 or not executable.is_file():
        raise MeasurementError(f"Verilator failed (exit {result.returncode}), see verilator.log")
    return executable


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
