# Datasheet table tests

import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

from tally import check, finish  # noqa: E402


def case(name):
    return CASES / f"datasheet_{name}"


def refused(function, *args):
    try:
        function(*args)
    except datasheet.DatasheetError as error:
        return True, str(error)
    return False, "accepted"


# Read a known run
print("known run")
rows = datasheet.read_rows(case("config.toml"))
check("rows: included file first", [row["name"] for row in rows] == [
    "decision_time", "vout_error", "vout_error_mismatch", "input_current", "model_agreement", "unit_current"],
    [row["name"] for row in rows])
pending = datasheet.read_pending(case("pending.txt"))
check("pending: spec rows only", pending == {"decision_time": "1.230 ns at ss_cold against 1.2 ns",
                                            "model_agreement": "not built yet"}, pending)
values = datasheet.read_values(case("values.csv"))
statuses = datasheet.read_statuses(case("table.md"))
check("escaped bar in a row's text", "comparator decision time | clock to completion" in statuses, list(statuses))
table, reasons = datasheet.results_rows(rows, values, statuses, pending, "extracted")
expected = [
    ["decision_time", "at most 1.2", "ns", "", "0.5157", "1.23", "0.392", "missed, pending", "extracted"],
    ["vout_error", "from -40 to 40", "mV", "iload 0.5m / 4m", "2.39 / -0.74", "1.83 / -1.47", "6.33 / 2.15",
     "met", "extracted"],
    ["vout_error_mismatch", "from -40 to 40", "mV", "iload 0.5m / 4m, 2 samples", "-5 to 19.5 / -7.9 to 17.1",
     "", "", "met", "extracted"],
    ["input_current", "at most 400", "uA", "iload 1m", "424.1", "", "", "missed", "extracted"],
    ["model_agreement", "at most 25", "mV", "", "", "", "", "not measured, pending", "not run"],
    ["unit_current", "from 0.19 to 0.31", "mA", "", "0.251", "", "", "met", "schematic"],
]
for got, want in zip(table, expected):
    check(f"row {want[0]}", got == want, f"{got} != {want}")
check("row count", len(table) == len(expected), len(table))
check("pending reasons in row order", [name for name, _ in reasons] == ["decision_time", "model_agreement"], reasons)

# Label the model bench's figures by what they compare
model = {"bench": "model", "name": "m"}
check("model figure", datasheet.source_of(model | {"quantity": "t_decide_ns"}, [], "extracted") == "model")
check("model against transistors",
      datasheet.source_of(model | {"quantity": "undershoot_err_mv"}, [], "extracted") == "model against extracted")
check("model bench's transistor figure",
      datasheet.source_of(model | {"quantity": "transistor_undershoot_mv"}, [], "extracted") == "extracted")

# Read the model's decision curve and the transistor points
print("decision curve")
overdrive, decision = datasheet.read_decision(case("decision.txt"))
check("decision: 31 rows from 0.1 to 100 mV", len(overdrive) == 31 and overdrive[0] == 1.0e-4
      and overdrive[-1] == 1.0e-1, overdrive)
check("decision: 1.00 ns at 1 mV", overdrive[10] == 1.0e-3 and decision[10] == 1.00e-9,
      (overdrive[10], decision[10]))
check("decision: 0.61 ns at 20 mV", overdrive[23] == 2.0e-2 and decision[23] == 0.61e-9,
      (overdrive[23], decision[23]))
points = datasheet.read_transistor_points(case("decision_command.log"))
check("transistor points: 0.4731 ns at 1 mV, 0.3127 ns at 20 mV, in either order of the lines",
      points == {1e-3: 0.4731 * datasheet.NS, 20e-3: 0.3127 * datasheet.NS}, points)
check("decision limit from the decision_time row", datasheet.decision_limit(rows) == 1.2)
check("log axis labels each decade", [label for _, label in datasheet.log_ticks(0.1, 100) if label]
      == ["0.1", "1", "10", "100"])

# Replace exactly the generated region
print("datasheet region")
with tempfile.TemporaryDirectory() as folder:
    copy = Path(folder) / "datasheet.md"
    shutil.copy(case("doc.md"), copy)
    datasheet.rewrite_region(copy, [datasheet.BEGIN, "new results", datasheet.END])
    text = copy.read_text()
    check("region replaced, text around it kept",
          "old results" not in text and "new results" in text and text.startswith("# Test datasheet")
          and text.rstrip().endswith("Text below."), text)
    shutil.copy(case("doc_no_end.md"), copy)
    ok, why = refused(datasheet.rewrite_region, copy, [datasheet.BEGIN, datasheet.END])
    check("datasheet without an end line: refused", ok, why)

# Refuse missing and garbled input
print("missing and garbled input")
for name in ("values_garbled.csv", "values_no_header.csv", "values_bad_where.csv", "values_no_such_run.csv"):
    ok, why = refused(datasheet.read_values, case(name))
    check(f"{name}: refused", ok, why)
for name in ("table_short_row.md", "table_header_only.md", "table_no_such_run.md"):
    ok, why = refused(datasheet.read_statuses, case(name))
    check(f"{name}: refused", ok, why)
for name in ("pending_no_reason.txt", "pending_no_such_list.txt"):
    ok, why = refused(datasheet.read_pending, case(name))
    check(f"{name}: refused", ok, why)
ok, why = refused(datasheet.read_rows, case("no_such_config.toml"))
check("missing configuration: refused", ok, why)
ok, why = refused(datasheet.results_rows, rows + [dict(rows[0], name="extra", about="a row the run lacks")],
                  values, statuses, pending, "extracted")
check("a row that the run lacks: refused", ok, why)
for name in ("decision_garbled.txt", "decision_short.txt", "decision_swapped_header.txt",
             "decision_falling.txt", "decision_no_such_run.txt"):
    ok, why = refused(datasheet.read_decision, case(name))
    check(f"{name}: refused", ok, why)
for name in ("decision_command_no_20mv.log", "decision_command_nan.log", "decision_command_garbled.log",
             "decision_command_twice.log", "decision_command_no_such_run.log"):
    ok, why = refused(datasheet.read_transistor_points, case(name))
    check(f"{name}: refused", ok, why)
ok, why = refused(datasheet.decision_limit, [row for row in rows if row["name"] != "decision_time"])
check("no decision_time row: refused", ok, why)
ok, why = refused(datasheet.waveform, CASES, "no_bench", "tt", "step.txt", ["time", "vout"])
check("missing waveform: refused", ok, why)
ok, why = refused(datasheet.read_waveform, CASES / "garbled_token.txt", ["time"])
check("garbled waveform: refused", ok, why)

sys.exit(finish())
