from concurrent.futures import ThreadPoolExecutor

from cotally import frontend, netlist, spice, wiring
from cotally.measure import MeasureError
from cotally.measure import linearity as linearity_measure

# Each candidate replaces the comparator cell and keeps its ports. The feedback and boost
# devices are sized once here; the pair, mirror, bias and VREF are the equation step's.
CANDIDATES = ("two_stage", "positive_feedback", "tail_boost")
DESCRIPTIONS = {
    "two_stage": "two-stage comparator, the second stage a PMOS common source that trips where X meets the mirror's level",
    "positive_feedback": "the two-stage comparator with a current-limited pull-down on X switched by CMP",
    "tail_boost": "the two-stage comparator with a tail boost mirrored from a replica of the VREF-side input device",
}


def extra_lines(kit, name, roles):
    width, length = kit.min_w_um, kit.min_l_um
    pair_width, pair_length = roles["cmp_pair_n"]
    if name == "positive_feedback":
        return [kit.device("XN10", "nmos", "X", "CMP", "F", "VSS", width, length),
                kit.device("XN11", "nmos", "F", "VBN", "VSS", "VSS", *roles["cmp_out_n"])]
    if name == "tail_boost":
        # The replicas take about a sixth of the pair's width, and the boost mirror gains three,
        # so the loop gain stays near one half.
        replica = [kit.finger(max(width, pair_width / 6)), pair_length]
        return [kit.device("XN10", "nmos", "VDD", "PD", "S", "VSS", *replica),
                kit.device("XN11", "nmos", "B1", "VREF", "S", "VSS", *replica),
                kit.device("XP10", "pmos", "B1", "B1", "VDD", "VDD", width, length),
                kit.device("XP11", "pmos", "B2", "B1", "VDD", "VDD", width, length),
                kit.device("XN12", "nmos", "B2", "B2", "VSS", "VSS", width, length),
                kit.device("XN13", "nmos", "S", "B2", "VSS", "VSS", frontend.snap(3 * width), length)]
    return []


def comparator_text(kit, name, roles):
    text = wiring.apply(kit, netlist.render(kit, roles, cells=("comparator",)))["comparator"]
    extra = extra_lines(kit, name, roles)
    if not extra:
        return text
    head, tail = text.rsplit(".ends", 1)
    return head + "* " + name.upper().replace("_", " ") + "\n" + "\n".join(extra) + "\n.ends" + tail


def run(kit, roles, operating, work, workers):
    """The linearity bench on each candidate at every corner, as rows for the record.

    A candidate whose loop stops firing, or whose run fails otherwise, keeps a row that says so.
    """
    jobs = []
    for name in CANDIDATES:
        cells = frontend.write_cells(kit, roles, operating, work / f"cells_{name}")
        (cells / "comparator.spice").write_text(comparator_text(kit, name, roles))
        body = frontend.bench_body("linearity_frontend", cells)
        jobs += [(name, corner, dict(body=body, kit=kit, corner=corner, folder=work / name / corner.name,
                                     expect=("dead_ns", "wclk_ns", "idd_ua"))) for corner in kit.corners]

    def one(job):
        name, corner, arguments = job
        row = {"candidate": name, "corner": corner.name, "ibias_ua": round(operating["ibias"] * 1e6, 4), "vref": operating["vref"],
               "pair_um": roles["cmp_pair_n"], "mirror_um": roles["cmp_mirror_p"]}
        try:
            result = spice.run(**arguments)
            _, points = linearity_measure.parse(arguments["folder"] / linearity_measure.FILE_NAME)
            line = linearity_measure.figures(points)
        except (spice.SpiceError, MeasureError) as error:
            return dict(row, failed=str(error).splitlines()[0][-300:])
        return dict(row, idd_ua=round(result["idd_ua"], 4), dead_ns=round(result["dead_ns"], 4),
                    nonlinearity_pct=round(line["nonlinearity_pct"], 4), unweighted_pct=round(line["unweighted_pct"], 4),
                    fullscale_pct=round(line["fullscale_pct"], 4))

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, jobs))
