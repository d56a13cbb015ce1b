"""Score-sheet rows and sheets: the points of each check, and the sheet as JSON and Markdown."""
import json
from dataclasses import asdict, dataclass
from pathlib import Path

CHECK_ORDER = ("input", "drc_alone", "drc_abut_inv_1", "drc_abut_dfrbp_1", "lvs", "width",
               "delay", "clock_energy", "hold_ss_125", "setup_ff_m40", "run_150c", "verilog_match")
POINTS = {"input": 0, "drc_alone": 15, "drc_abut_inv_1": 10, "drc_abut_dfrbp_1": 10, "lvs": 20,
          "width": 10, "delay": 10, "clock_energy": 5, "hold_ss_125": 10, "setup_ff_m40": 5,
          "run_150c": 5, "verilog_match": 5}
WIDTH_PENALTY_PER_SITE = 4          # points lost per site wider than the optimum
EXTRACTED_TOLERANCE = 0.10          # delay / clock energy may exceed the reference by 10 %
ARR_OF = {"drc_alone": ("alone",),
          "drc_abut_inv_1": ("inv_left", "inv_right", "self", "rows_vdd", "rows_vss"),
          "drc_abut_dfrbp_1": ("dff_left", "dff_right", "self", "rows_vdd", "rows_vss")}
# frame features a neighbouring cell sees at the shared edges (frame.measure_cell keys)
ABUT_FRAME_KEYS = ("HEIGHT", "PRBOUNDARY_ORIGIN", "RAIL_W", "RAIL_VSS", "RAIL_VDD", "RAIL_X",
                   "NWELL_TOP", "NWELL_BOTTOM_AT_EDGES", "NWELL_X_OVERHANG", "PSD_LOW",
                   "PSD_LOW_X_OVERHANG", "PSD_HIGH_TOP", "PSD_HIGH_BOTTOM_AT_EDGES",
                   "PSD_HIGH_X_OVERHANG")


@dataclass
class Row:
    name: str
    pass_: object = None
    value: object = None
    reference: object = None
    unit: str = ""
    points: float = 0
    max_points: float = 0
    detail: str = ""

    def as_json(self):
        d = asdict(self)
        d["pass"] = d.pop("pass_")
        return {k: d[k] for k in ("name", "pass", "value", "reference", "unit", "points",
                                  "max_points", "detail")}


def _row(name, ok, value=None, reference=None, unit="", detail="", points=None):
    mx = POINTS[name]
    if points is None:
        points = mx if ok else 0
    return Row(name, ok, value, reference, unit, points, mx, detail)


def _not_run(name, why, reference=None, unit=""):
    why = why if why.startswith("not run") else f"not run: {why}"
    return Row(name, None, None, reference, unit, 0, POINTS[name], why)


@dataclass
class Sheet:
    lab: str
    cell: object
    submission: str
    rows: list

    def as_json(self):
        return {"lab": self.lab, "cell": self.cell,
                "checks": [r.as_json() for r in self.rows],
                "total": round(sum(r.points for r in self.rows), 2),
                "max_total": sum(r.max_points for r in self.rows)}

    def row(self, name):
        return next(r for r in self.rows if r.name == name)

    def failed(self):
        return [r.name for r in self.rows if r.pass_ is False]


def _fmt(v):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def sheet_md(s):
    j = s.as_json()
    out = [f"# {s.lab} / {s.cell or '(no cell)'}", "",
           f"Submission: `{Path(s.submission).name}`  ", f"Score: **{j['total']} / {j['max_total']}**", "",
           "| check | result | value | reference | unit | points | detail |",
           "|---|---|---|---|---|---|---|"]
    for r in s.rows:
        res = {True: "pass", False: "FAIL", None: "not run"}[r.pass_]
        det = str(r.detail).replace("|", "/").replace("\n", " ")
        out.append(f"| {r.name} | {res} | {_fmt(r.value)} | {_fmt(r.reference)} | {r.unit} | "
                   f"{_fmt(r.points)} / {r.max_points} | {det} |")
    return "\n".join(out) + "\n"


def _write(sheets, out):
    out.mkdir(parents=True, exist_ok=True)
    js = [s.as_json() for s in sheets]
    (out / "score.json").write_text(json.dumps(js[0] if len(js) == 1 else js, indent=1) + "\n")
    (out / "score.md").write_text("\n".join(sheet_md(s) for s in sheets))
