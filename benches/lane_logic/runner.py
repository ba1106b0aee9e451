"""Logic bench build and run"""

import json
import pathlib
import sys
import xml.etree.ElementTree as ElementTree


ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402

TOP = "rx_digital"
MODULE = "test_lane_logic"
SEED = 1


class BenchError(RuntimeError):
    pass


def rtl_sources(rtl=ROOT / "rtl"):
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    return sources


def build(folder, parameters=None):
    """Verilate rx_digital for cocotb in folder, as the lane bench's training does."""
    try:
        return training.build(folder, parameters)
    except training.TrainingError as error:
        raise BenchError(str(error)) from None


def run(simulator, folder):
    """Run the cocotb cases; return the case records and the test names that cocotb reported."""
    folder = pathlib.Path(folder)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    for entry in (ROOT / "benches" / "lane_logic", ROOT):
        if str(entry) not in sys.path:
            sys.path.insert(0, str(entry))
    environment = {"LOGIC_RESULTS": str(results)}
    try:
        simulator.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder, test_dir=folder, seed=SEED,
                       extra_env=environment, results_xml=str(xml))
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb run of {MODULE} failed to complete: {error!r}") from None
    if not xml.exists():
        raise BenchError(f"cocotb wrote no {xml}")
    reported = {}
    for test in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = test.find("failure") is not None or test.find("error") is not None
        reported[test.get("name")] = failed
    records = []
    if results.exists():
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return records, reported
