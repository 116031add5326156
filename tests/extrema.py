"""Deliberate test bugs (issue 47): every row of SWAPS takes the least value where the product
takes the greatest, or the greatest where it takes the least. tests/test_extrema_swaps.py
makes each row's edit in a scratch copy of the package, runs the row's tests there
(tests/test_extrema.py, test_extrema_verify.py, test_extrema_report.py: the values on unequal
inputs in both orders) and requires each to fail. The product has no switch for any of
them: the copy's source text is changed, nothing else.

A row is one edit of a few characters (the product's text, found exactly once in its file,
and what it becomes). A row that no longer applies (the text moved or changed) fails, it is
never skipped. Every min/max/argmin/argmax call and every worst-first sort in src/dialload
either has a row that edits it or is named in NOT_JUDGED with why it takes no value that the
library, a report or a verdict holds (tests/test_extrema_swaps.py scans for them); the
running worsts kept by a comparison (`if abs(rel) >= worst`) are rows as well.

Not a test module: the data; the scratch copy and its runner are tests/scratch.py's."""
from __future__ import annotations

import ast
import itertools
from dataclasses import dataclass
from pathlib import Path

from scratch import PACKAGE, copy_package, imported_from, run_on_copy  # noqa: F401 (the swaps' runner)

# calls that pick a greatest or least value
PICKS = {"max", "min", "argmax", "argmin", "nanmax", "nanmin", "amax", "amin", "maximum", "minimum",
         "fmax", "fmin", "nanargmax", "nanargmin"}


@dataclass(frozen=True)
class Swap:
    file: str                 # under src/dialload
    old: str                  # the product's text, exactly once in the file
    new: str                  # the same with the least for the greatest (or the reverse)
    tests: tuple[str, ...]    # pytest node ids (under tests/) each of which must fail on the copy
    why: str                  # the value the row swaps, in a few words

    @property
    def label(self) -> str:
        return f"{self.file}: {self.old} -> {self.new}"


def _in(module: str):
    return lambda *names: tuple(f"tests/{module}::{n}" for n in names)


_t, _v, _r = _in("test_extrema.py"), _in("test_extrema_verify.py"), _in("test_extrema_report.py")


SWAPS: list[Swap] = [
    # ---- the library, its measurements and the wire check (tests/test_extrema.py)
    Swap("writers/liberty.py", "max(rise, fall) / cs", "min(rise, fall) / cs",
         _t("test_pin_capacitance_is_the_greater"), "pin capacitance: the greater of rise and fall"),
    Swap("writers/liberty.py", "max_capacitance : {i2[-1]:.6g}", "max_capacitance : {i2[0]:.6g}",
         _t("test_max_capacitance_is_the_largest_load"), "max_capacitance: the grid's largest load"),
    Swap("writers/liberty.py", "floored = max(v.floored for v in vectors)", "floored = min(v.floored for v in vectors)",
         _t("test_liberty_comment_states_the_ranges_low_to_high"), "CCS note: the most charge the floor added"),
    Swap("writers/liberty.py", "{min(scales):.4f}..", "{max(scales):.4f}..",
         _t("test_liberty_comment_states_the_ranges_low_to_high"), "CCS note: the smallest scale"),
    Swap("writers/liberty.py", "..{max(scales):.4f}", "..{min(scales):.4f}",
         _t("test_liberty_comment_states_the_ranges_low_to_high"), "CCS note: the largest scale"),
    Swap("writers/liberty.py", "lo, hi = min(values), max(values)", "lo, hi = max(values), max(values)",
         _t("test_liberty_comment_states_the_ranges_low_to_high"), "receiver note: the smallest C"),
    Swap("writers/liberty.py", "lo, hi = min(values), max(values)", "lo, hi = min(values), min(values)",
         _t("test_liberty_comment_states_the_ranges_low_to_high"), "receiver note: the largest C"),
    Swap("models/nldm.py", 'rise = max(members, key=lambda m: m.tables["cell_rise"][-1, -1])',
         'rise = min(members, key=lambda m: m.tables["cell_rise"][-1, -1])',
         _t("test_unconditional_arc_takes_each_edge_from_its_slowest_state"), "unconditional arc: the rise state"),
    Swap("models/nldm.py", 'fall = max(members, key=lambda m: m.tables["cell_fall"][-1, -1])',
         'fall = min(members, key=lambda m: m.tables["cell_fall"][-1, -1])',
         _t("test_unconditional_arc_takes_each_edge_from_its_slowest_state"), "unconditional arc: the fall state"),
    Swap("verify/table_playback.py", 'rise = max(members, key=lambda m: m.corner["cell_rise"])',
         'rise = min(members, key=lambda m: m.corner["cell_rise"])',
         _t("test_playback_expects_the_unconditional_arc_of_the_slowest_states"), "playback: the unconditional arc's rise state"),
    Swap("verify/table_playback.py", 'fall = max(members, key=lambda m: m.corner["cell_fall"])',
         'fall = min(members, key=lambda m: m.corner["cell_fall"])',
         _t("test_playback_expects_the_unconditional_arc_of_the_slowest_states"), "playback: the unconditional arc's fall state"),
    Swap("models/tables.py", "return max(found, key=weight)", "return min(found, key=weight)",
         _t("test_sensitized_state_is_the_slowest"), "the side state a timer's arc is taken in"),
    Swap("sim/sweep.py", 'max(v["cap_rise"] for v in mine)', 'min(v["cap_rise"] for v in mine)',
         _t("test_rise_and_fall_capacitance_are_the_most_over_arcs_slews_and_loads"), "rise_capacitance: the most"),
    Swap("sim/sweep.py", 'max(v["cap_fall"] for v in mine)', 'min(v["cap_fall"] for v in mine)',
         _t("test_rise_and_fall_capacitance_are_the_most_over_arcs_slews_and_loads"), "fall_capacitance: the most"),
    Swap("sim/sweep.py", "if len(held) and held.max() > SETTLED", "if len(held) and held.min() > SETTLED",
         _t("test_output_off_its_start_level_anywhere_before_the_edge_fails"), "the start level check: the largest departure"),
    Swap("sim/sweep.py", "{held.max():.3f} V off", "{held.min():.3f} V off",
         _t("test_output_off_its_start_level_anywhere_before_the_edge_fails"), "the start level check: the departure named"),
    Swap("sim/measure.py", "if min(caps) <= 0:", "if max(caps) <= 0:",
         _t("test_receiver_capacitance_refuses_a_segment_without_charge"), "receiver C: the smaller segment judged"),
    Swap("models/ccs.py", "peak = float(np.max(i_f))", "peak = float(np.min(i_f))",
         _t("test_ccs_vector_keeps_its_peak_and_floors_below_it"), "CCS: the peak current"),
    Swap("models/ccs.py", "raised = np.maximum(i_f, FLOOR * peak)", "raised = np.minimum(i_f, FLOOR * peak)",
         _t("test_ccs_vector_keeps_its_peak_and_floors_below_it"), "CCS: the floor raises, never lowers"),
    Swap("models/ccs.py", "k = int(np.argmax(err))", "k = int(np.argmin(err))",
         _t("test_ccs_vector_keeps_its_peak_and_floors_below_it"), "CCS: the sample added where interpolation is worst"),
    Swap("models/ladder.py", 'far = max(depth[f"t{k}"]', 'far = min(depth[f"t{k}"]',
         _t("test_rtree_farthest_receiver_is_at_the_length"), "rtree: the farthest receiver at the length"),
    Swap("models/ladder.py", "return max(min_segments, math.ceil(", "return min(min_segments, math.ceil(",
         _t("test_ladder_segments_are_at_least_the_floor"), "ladder: at least min_segments"),
    Swap("models/wirenet.py", "max(rise, fall) if edge_rising is None", "min(rise, fall) if edge_rising is None",
         _t("test_wire_load_takes_the_greater_pin_capacitance"), "wire load: the greater pin capacitance"),
    Swap("models/storage.py", "near = max(fits, key=lambda f: f.checked)", "near = min(fits, key=lambda f: f.checked)",
         _t("test_storage_error_names_the_nearest_model"), "storage error: the nearest model"),
    Swap("jobs/wire_lib.py", "if slew > self.slew:", "if slew < self.slew:",
         _t("test_wire_library_need_is_the_largest_slew_and_load_and_the_smallest_load"), "wire library: the largest slew"),
    Swap("jobs/wire_lib.py", "if load > self.load:", "if load < self.load:",
         _t("test_wire_library_need_is_the_largest_slew_and_load_and_the_smallest_load"), "wire library: the largest load"),
    Swap("jobs/wire_lib.py", "self.load_min = min(self.load_min, load)", "self.load_min = max(self.load_min, load)",
         _t("test_wire_library_need_is_the_largest_slew_and_load_and_the_smallest_load"), "wire library: the smallest load"),
    Swap("sim/measure.py", "return min(level_progress(t, v, deadline", "return max(level_progress(t, v, deadline",
         _t("test_constraint_run_progress_is_the_lesser_of_deadline_and_stop"), "constraint run: the lesser progress"),
    # ---- (tests/test_extrema_verify.py) verify/compare.py: reported (report/compare.py, report/corners.py)
    Swap("verify/compare.py", "np.argmax(np.abs(self.rel))", "np.argmin(np.abs(self.rel))",
         _v("test_table_error_worst_point"), "table's worst point: largest |rel| and its slew, load"),
    Swap("verify/compare.py", "np.argmax(np.abs(self.diff))", "np.argmin(np.abs(self.diff))",
         _v("test_constraint_error_worst_point"), "constraint table's worst point: largest |diff|"),
    # ---- verify/drive.py
    Swap("verify/drive.py", "return float(np.max(a)), float(np.median(a))", "return float(np.min(a)), float(np.median(a))",
         _v("test_drive_summary_worst"), "worst |rel| of the drive playback (report/drive.py)"),
    Swap("verify/drive.py", "max(errors, key=lambda e: abs(e.rel) if np.isfinite(e.rel) else np.inf)",
         "min(errors, key=lambda e: abs(e.rel) if np.isfinite(e.rel) else np.inf)",
         _v("test_drive_verdict_names_the_worst_stage", "test_drive_verdict_worst_within_the_bound"),
         "worst stage of a model's playback: decides the offer, named"),
    Swap("verify/drive.py", "return max(values) if all(np.isfinite(values))", "return min(values) if all(np.isfinite(values))",
         _v("test_arc_index_is_the_slower_edge", "test_rank_cells_by_the_slowest_arc"),
         "arc index = the slower edge's equation-2 index"),
    Swap("verify/drive.py", "n_fit = max(k for k, _ in run.stages)", "n_fit = min(k for k, _ in run.stages)",
         _v("test_analyse_fits_every_stage_of_the_run"), "fitting stages 1..the run's highest stage"),
    Swap("verify/drive.py", "d.index > w.index", "d.index < w.index",
         _v("test_rank_cells_by_the_slowest_arc"), "a cell is ranked by its slowest arc (largest index)"),
    Swap("verify/drive.py", "return max(values) if values else", "return min(values) if values else",
         _v("test_offered_worst_over_the_arcs"), "worst |rel| over the arcs a model is offered on"),
    # ---- verify/gates.py
    Swap("verify/gates.py", "a[np.argmax(np.abs(a))]", "a[np.argmin(np.abs(a))]",
         _v("test_largest_keeps_the_sign"), "largest |f''| of a rectangle's corners, signed"),
    Swap("verify/gates.py", "np.maximum(np.abs(lib - err), np.finfo(float).tiny)",
         "np.minimum(np.abs(lib - err), np.finfo(float).tiny)",
         _v("test_worst_points_worst_first", "test_worst_points_on_a_zero_table"),
         "denominator of the predicted rel error floored at the smallest float"),
    Swap("verify/gates.py", "np.unravel_index(np.argmax(rel), rel.shape)", "np.unravel_index(np.argmin(rel), rel.shape)",
         _v("test_worst_points_worst_first"), "off-grid point: largest predicted rel error of a rectangle"),
    Swap("verify/gates.py", "sorted(found, key=lambda p: -p[2])", "sorted(found, key=lambda p: p[2])",
         _v("test_worst_points_worst_first"), "rectangles the gate measures, worst first"),
    Swap("verify/gates.py", "if abs(rel) >= worst:", "if abs(rel) <= worst:",
         _v("test_judge_offgrid_keeps_the_worst_point"), "off-grid worst |error| kept over the points"),
    Swap("verify/gates.py", "max(found, key=lambda d: d.worst)", "min(found, key=lambda d: d.worst)",
         _v("test_judge_other_output_names_the_largest_change"), "other-output gate: the arc that moves most"),
    # ---- jobs/multiout.py
    Swap("jobs/multiout.py", "max(abs(x) for lo_hi in self.change.values() for x in lo_hi)",
         "min(abs(x) for lo_hi in self.change.values() for x in lo_hi)",
         _v("test_arc_dependence_worst", "test_judge_other_output_names_the_largest_change"),
         "largest |delay change| with the other output's load"),
    Swap("jobs/multiout.py", "(float(rel.min()),", "(float(rel.max()),",
         _v("test_probe_change_is_smallest_and_largest"), "smallest delay change per setting"),
    Swap("jobs/multiout.py", "float(rel.max()))", "float(rel.min()))",
         _v("test_probe_change_is_smallest_and_largest"), "largest delay change per setting"),
    # ---- verify/paths.py
    Swap("verify/paths.py", "min(cands, key=lambda t: abs(t.tables[kind].at(s.in_slew, s.load) - s.delay))",
         "max(cands, key=lambda t: abs(t.tables[kind].at(s.in_slew, s.load) - s.delay))",
         _v("test_choose_states_nearest_table_delay"), "state whose table delay is nearest OpenSTA's"),
    Swap("verify/paths.py", "max(abs(c.rel) for c in self.checks)", "min(abs(c.rel) for c in self.checks)",
         _v("test_paths_worst"), "worst |rel| over the paths (summary line)"),
    # ---- verify/reference_points.py
    Swap("verify/reference_points.py", "min(slew, load) <= 0", "max(slew, load) <= 0",
         _v("test_points_file_slew_and_load_positive"), "a points row refused unless slew and load are positive"),
    # ---- verify/stats.py
    Swap("verify/stats.py", "float(np.max(a))", "float(np.min(a))",
         _v("test_stats_largest"), "largest |value| of the one summary"),
    # ---- verify/step_control.py
    Swap("verify/step_control.py", "max(found[kind], float(np.abs(values[key][q] / want[q] - 1)))",
         "min(found[kind], float(np.abs(values[key][q] / want[q] - 1)))",
         _v("test_step_control_worst_errors"), "worst |rel| per quantity against the finer steps"),
    # ---- verify/table_playback.py
    Swap("verify/table_playback.py", "max(abs(p.rel) for p in self.points)", "min(abs(p.rel) for p in self.points)",
         _v("test_arc_check_worst_and_worst_point"), "a table's worst |rel| over the playback points"),
    Swap("verify/table_playback.py", "max(self.points, key=lambda p: abs(p.rel))", "min(self.points, key=lambda p: abs(p.rel))",
         _v("test_arc_check_worst_and_worst_point"), "a table's worst playback point"),
    Swap("verify/table_playback.py", "float(a.max()) if len(a)", "float(a.min()) if len(a)",
         _v("test_library_check_worst_and_summary"), "library's worst |rel| (summary line)"),
    Swap("verify/table_playback.py", "sorted(pairs, key=lambda cp: -abs(cp[1].rel))", "sorted(pairs, key=lambda cp: abs(cp[1].rel))",
         _v("test_library_check_worst_points_worst_first", "test_explain_takes_the_worst_point_first"),
         "playback points worst first (report lines, the points explained)"),
    Swap("verify/table_playback.py", "max(abs(lib - sim) / abs(sim) for _, _, lib, sim in self.corners)",
         "min(abs(lib - sim) / abs(sim) for _, _, lib, sim in self.corners)",
         _v("test_diagnosis_corner_worst"), "worst |rel| at the four grid corners (the cause given)"),
    Swap("verify/table_playback.py", "max(2e-12, 0.1 * max(abs(x[3]) for x in corners))",
         "min(2e-12, 0.1 * max(abs(x[3]) for x in corners))",
         _v("test_explain_near_zero_against_the_largest_corner", "test_explain_near_zero_against_the_floor"),
         "near-zero line: the greater of 2 ps and a tenth of the largest corner"),
    Swap("verify/table_playback.py", "max(abs(x[3]) for x in corners)", "min(abs(x[3]) for x in corners)",
         _v("test_explain_near_zero_against_the_largest_corner"), "largest ngspice value at the grid corners"),
    # ---- verify/wire.py
    Swap("verify/wire.py", "abs(r.rel) > abs(worst[r.net].rel)", "abs(r.rel) < abs(worst[r.net].rel)",
         _v("test_wire_failures_name_the_worst_path_of_a_net"), "a net's worst path, named in its failure line"),
    Swap("verify/wire.py", "max(worst_pi, abs(a - b) / max(abs(b), 1e-30))", "min(worst_pi, abs(a - b) / max(abs(b), 1e-30))",
         _v("test_reduction_agreement_worst"), "worst |rel| of OpenSTA's pi against ours"),
    Swap("verify/wire.py", "max(abs(b), 1e-30)", "min(abs(b), 1e-30)",
         _v("test_reduction_agreement_worst", "test_reduction_agreement_zero_part"),
         "denominator of the pi difference floored at 1e-30"),
    Swap("verify/wire.py", "max(worst_el, abs(sta.elmore / ours.elmore[k] - 1))", "min(worst_el, abs(sta.elmore / ours.elmore[k] - 1))",
         _v("test_reduction_agreement_worst"), "worst |rel| of OpenSTA's Elmore against ours"),
    # ---- verify/yosys.py
    Swap("verify/yosys.py", "np.argmin((codes[hits] >= 2).sum(axis=1))", "np.argmax((codes[hits] >= 2).sum(axis=1))",
         _v("test_realize_fewest_gate_signals_first_in_the_search", "test_realize_fewest_gate_signals_later_in_the_search"),
         "tie with the fewest inputs on gate signals (the cell Yosys is given)"),
    # ---- (tests/test_extrema_report.py) report/compare.py
    Swap("report/compare.py", "w = max(errs, key=lambda e: np.max(np.abs(e.rel)))",
         "w = min(errs, key=lambda e: np.max(np.abs(e.rel)))",
         _r("test_compare_worst_point_is_the_table_with_the_largest_error"),
         "worst point per cell and kind: the table holding the largest |error|"),
    Swap("report/compare.py", "key=lambda e: np.max(np.abs(e.rel)))", "key=lambda e: np.min(np.abs(e.rel)))",
         _r("test_compare_worst_point_is_the_table_with_the_largest_error"),
         "worst point per cell and kind: a table ranked by its largest |error|"),
    # ---- report/corners.py
    Swap("report/corners.py", "kind = max(per_kind, key=per_kind.get)", "kind = min(per_kind, key=per_kind.get)",
         _r("test_corners_cell_worst_kind"), "per-cell table: the worst kind's median"),
    Swap("report/corners.py", "return max(m for _, _, m in kind_medians(cmp))",
         "return min(m for _, _, m in kind_medians(cmp))",
         _r("test_corners_worst_kind_median"), "worst median per cell and kind (the bound's quantity)"),
    Swap("report/corners.py", "sorted(cmp.errors, key=lambda e: -float(np.median(np.abs(e.rel))))",
         "sorted(cmp.errors, key=lambda e: float(np.median(np.abs(e.rel))))",
         _r("test_corners_worst_arcs_are_largest_median_first"), "worst tables per corner, largest median first"),
    # ---- report/coverage.py
    Swap("report/coverage.py", "anon[key][m.report] = max(anon[key].get(m.report, 0), m.cells)",
         "anon[key][m.report] = min(anon[key].get(m.report, 0), m.cells)",
         _r("test_coverage_one_report_keeps_its_largest_count"), "FIGURES coverage: a report's largest count of a kind"),
    Swap("report/coverage.py",
         "whole = max(whole, min(anon.get((flavour, corner, kind, e), {}).get(report, 0) for e in per_entry))",
         "whole = min(whole, min(anon.get((flavour, corner, kind, e), {}).get(report, 0) for e in per_entry))",
         _r("test_coverage_named_and_counted_take_the_larger", "test_coverage_two_reports_take_the_larger_count"),
         "FIGURES coverage: whole cells, the larger of named and counted"),
    Swap("report/coverage.py", "min(anon.get((flavour, corner, kind, e), {}).get(report, 0) for e in per_entry)",
         "max(anon.get((flavour, corner, kind, e), {}).get(report, 0) for e in per_entry)",
         _r("test_coverage_cells_measured_in_every_entry_are_the_least_count"),
         "FIGURES coverage: a report's whole cells, its least count over the entries"),
    Swap("report/coverage.py", "whole = min(whole, len(unit))", "whole = max(whole, len(unit))",
         _r("test_coverage_counts_are_capped_at_the_cells_wanted"), "FIGURES coverage: whole cells capped at the cells wanted"),
    Swap("report/coverage.py", "hits = max([hits, *anon.get((flavour, corner, kind, e), {}).values()])",
         "hits = min([hits, *anon.get((flavour, corner, kind, e), {}).values()])",
         _r("test_coverage_named_and_counted_take_the_larger", "test_coverage_two_reports_take_the_larger_count"),
         "FIGURES coverage: entries, the larger of named and counted"),
    Swap("report/coverage.py", "done_entries += min(n, hits)", "done_entries += max(n, hits)",
         _r("test_coverage_counts_are_capped_at_the_cells_wanted"), "FIGURES coverage: entries capped at the cells wanted"),
    # ---- report/drive.py
    Swap("report/drive.py", "np.max(g[:, 0])", "np.min(g[:, 0])",
         _r("test_drive_slew_diagnosis_max_ratio_and_worst_errors"), "slew diagnosis: largest input slew / fitted"),
    Swap("report/drive.py", "g[np.argmax(np.abs(g[:, 1])), 1]", "g[np.argmin(np.abs(g[:, 1])), 1]",
         _r("test_drive_slew_diagnosis_max_ratio_and_worst_errors"), "slew diagnosis: the paper's model's worst error"),
    Swap("report/drive.py", "g[np.argmax(np.abs(g[:, 2])), 2]", "g[np.argmin(np.abs(g[:, 2])), 2]",
         _r("test_drive_slew_diagnosis_max_ratio_and_worst_errors"), "slew diagnosis: the slew-aware model's worst error"),
    Swap("report/drive.py", "fit_worst = max(s.fit.worst_rel for s in e.stages if s.stage >= 2)",
         "fit_worst = min(s.fit.worst_rel for s in e.stages if s.stage >= 2)",
         _r("test_drive_section_fit_worst_and_strongest_bend"), "drive report: fit worst over stages 2 on"),
    Swap("report/drive.py", "b = max(bends, key=lambda f: abs(np.log(f.bend_ratio)))",
         "b = min(bends, key=lambda f: abs(np.log(f.bend_ratio)))",
         _r("test_drive_section_fit_worst_and_strongest_bend"), "drive report: the bend furthest from a straight line"),
    Swap("report/drive.py",
         "edge, e = max(slow.edges.items(), key=lambda x: x[1].model.index if np.isfinite(x[1].model.index) else np.inf)",
         "edge, e = min(slow.edges.items(), key=lambda x: x[1].model.index if np.isfinite(x[1].model.index) else np.inf)",
         _r("test_drive_cell_rows_slower_edge_and_spread_range"), "cell table: the slowest arc's slower edge"),
    Swap("report/drive.py", 'f"{min(ok):.2f}–', 'f"{max(ok):.2f}–',
         _r("test_drive_cell_rows_slower_edge_and_spread_range"), "cell table: least of a spread's range"),
    Swap("report/drive.py", '–{max(ok):.2f}"', '–{min(ok):.2f}"',
         _r("test_drive_cell_rows_slower_edge_and_spread_range"), "cell table: greatest of a spread's range"),
    # ---- report/library.py
    Swap("report/library.py", "c, tk, v = max(mine, key=lambda m: m[2])", "c, tk, v = min(mine, key=lambda m: m[2])",
         _r("test_library_kind_table_worst_cell_median"), "library report: worst cell median per cell kind"),
    Swap("report/library.py", "worst = max(meds, key=lambda m: m[2]) if meds else None",
         "worst = min(meds, key=lambda m: m[2]) if meds else None",
         _r("test_library_summary_worst_median"), "library report summary: worst median per cell and table kind"),
    # ---- report/signoff.py
    Swap("report/signoff.py", 'sw = max((abs(r.rel(t)) for r in rows if r.path.kind == "max"), default=float("nan"))',
         'sw = min((abs(r.rel(t)) for r in rows if r.path.kind == "max"), default=float("nan"))',
         _r("test_signoff_summary_setup_and_hold_worst"), "signoff summary: setup worst"),
    Swap("report/signoff.py", 'hw = max((abs(r.rel(t)) for r in rows if r.path.kind == "min"), default=float("nan"))',
         'hw = min((abs(r.rel(t)) for r in rows if r.path.kind == "min"), default=float("nan"))',
         _r("test_signoff_summary_setup_and_hold_worst"), "signoff summary: hold worst"),
    Swap("report/signoff.py", "worst = sorted(rows, key=lambda r: -abs(r.rel(trusted)))[:2]",
         "worst = sorted(rows, key=lambda r: abs(r.rel(trusted)))[:2]",
         _r("test_signoff_report_where_the_error_sits"), "signoff report: the two worst paths on the trusted timing"),
    Swap("report/signoff.py", "ship = max(rows, key=lambda r: abs(r.rel(SHIPPED)))",
         "ship = min(rows, key=lambda r: abs(r.rel(SHIPPED)))",
         _r("test_signoff_report_where_the_error_sits"), "signoff report: the worst path with the shipped library"),
    # ---- report/wire.py
    Swap("report/wire.py", "return max(rows, key=lambda r: abs(r.rel))", "return min(rows, key=lambda r: abs(r.rel))",
         _r("test_wire_sta_table_worst_path"), "wire report: worst path per timing"),
    Swap("report/wire.py", 'cells.append(f"{max(rel):.1%}"', 'cells.append(f"{min(rel):.1%}"',
         _r("test_wire_worst_per_layer_and_length"), "wire report: worst |error| per layer and length"),
    # ---- jobs/verify.py
    Swap("jobs/verify.py", "worst_cell = max({e.cell for e in cmp.errors}, key=lambda c: stats(cmp.all_rel(kind, c))[0])",
         "worst_cell = min({e.cell for e in cmp.errors}, key=lambda c: stats(cmp.all_rel(kind, c))[0])",
         _r("test_verify_compare_worst_cell_per_kind"), "verify compare check: worst cell per table kind"),
    Swap("jobs/verify.py", "cell, _, med = max(rows, key=lambda r: r[2])", "cell, _, med = min(rows, key=lambda r: r[2])",
         _r("test_verify_pin_caps_worst_cell"), "verify pin-capacitance check: worst cell median"),
    Swap("jobs/verify.py", "when_arcs = max(c.path.arrival for c in r.checks)",
         "when_arcs = min(c.path.arrival for c in r.checks)",
         _r("test_verify_paths_worst_when_arc_arrival"), "verify paths check: worst path arrival with the when-arcs"),
    # ---- jobs/signoff.py
    Swap("jobs/signoff.py", "max(found, key=lambda p: coupling_share(p, spef))",
         "min(found, key=lambda p: coupling_share(p, spef))",
         _r("test_signoff_quiet_path_has_the_largest_coupling_share"), "signoff: the quiet path, largest coupling share"),
    # ---- jobs/drive.py
    Swap("jobs/drive.py", "n_fit = max(k for r in runs for k, _ in r.stages)",
         "n_fit = min(k for r in runs for k, _ in r.stages)",
         _r("test_drive_report_stage_count_is_the_largest"), "drive report: stages written, the largest stage number"),
    # ---- models/drive.py
    Swap("models/drive.py", "return float(np.max(v / np.min(v)))", "return float(np.min(v / np.min(v)))",
         _r("test_spread_is_largest_over_least"), "spread ΔX: the largest of the ratios"),
    Swap("models/drive.py", "return float(np.max(v / np.min(v)))", "return float(np.max(v / np.max(v)))",
         _r("test_spread_is_largest_over_least"), "spread ΔX: over the least stage value"),
    Swap("models/drive.py", "np.minimum(c_ff, b)", "np.maximum(c_ff, b)",
         _r("test_bend_is_the_least_squared_error_breakpoint"), "bend: the segment below the breakpoint"),
    Swap("models/drive.py", "np.maximum(c_ff - b, 0.0)", "np.minimum(c_ff - b, 0.0)",
         _r("test_bend_is_the_least_squared_error_breakpoint"), "bend: the segment above the breakpoint"),
    Swap("models/drive.py", "sse < best[0]", "sse > best[0]",
         _r("test_bend_is_the_least_squared_error_breakpoint"), "bend: the breakpoint of least squared error"),
    Swap("models/drive.py", "float(np.max(np.abs(resid) / d_ps))", "float(np.min(np.abs(resid) / d_ps))",
         _r("test_line_fit_worst_rel_is_the_largest_residual"), "line fit worst_rel: largest |residual| / delay"),
]

# Every other pick in src/dialload: file -> {the call's text: why it is none of the library's,
# a report's or a verdict's values}.
WORKERS = "how many worker processes, threads or ngspice sessions run at once"
SETTING = "a setting of a run (its window, stop time, time step or time-point budget), not a value read from it"
FLOOR = "a floor on a value put in a deck (a ramp of no time, a resistor of no ohms)"
WHERE = "where a run simulates (grid points, seeded points, states to walk), not a value read from it"
NOT_JUDGED: dict[str, dict[str, str]] = {
    "jobs/characterize.py": {"max(1, (jobs - (len(runs) - n_seq)) // n_seq)": WORKERS, "min(4, spare)": WORKERS,
                             "min(jobs, len(work))": WORKERS},
    "jobs/multiout.py": {"max(1, min(jobs, 3))": WORKERS},
    "jobs/signoff.py": {"max(1, min(jobs, MAX_JOBS))": WORKERS},
    "jobs/wire.py": {"max(1, min(jobs, MAX_JOBS))": WORKERS},
    "jobs/wire_lib.py": {"max(1, min(jobs, 4))": WORKERS},
    "models/storage.py": {"min(2, len(others) - 1)": "how many asynchronous pins a candidate model may have"},
    "verify/faults.py": {'np.max(np.abs(a.values["cell_fall"] - a.values["cell_rise"]) / a.values["cell_rise"])':
                         "where a deliberate rise/fall swap is planted (with its running `d > best_d`): a test's "
                         "input, not the product's value"},
    "verify/paths.py": {"max(1, min(jobs, MAX_JOBS))": WORKERS},
    "report/drive.py": {"max(max(e.simulated, e.predicted) for every, _, _ in panels for e in every)":
                        "the axis range of a plot"},
    "report/library.py": {"max(1, sum(rec.points.values()))": "a divisor kept from zero (ms per point)"},
    "report/signoff.py": {"max(15.0, min(60.0, 100 * max(abs(r.rel(t)) for r in rows for t in ts) * 1.1))":
                          "the axis range of a plot"},
    "sim/context.py": {"min(int(BUDGET * t_stop / tmax), MAX_BUDGET)": SETTING,
                       "min(max(half / self.steps, self.tmax), self.tmax_cap)": SETTING,
                       "min(step, (self.settle0 + self.settle_c * load) / self.edge_steps)": SETTING,
                       "max(self.stim.k)": SETTING + ": the stimulus' length in slews",
                       "min(self.settle_c, self.settle_at_max / drive_load)": SETTING},
    "sim/drive.py": {"np.argmin([abs(g - v) for g in grid])": WHERE,
                     "np.argmin([abs(c / 1e-15 - v) for c in loads[1:]])": WHERE,
                     "float(max(pb.extra)) + float(max(pb.fanouts)) * 1e-15": SETTING + " (the load it is sized for)",
                     "max(k for k, _ in run.stages) == n_fit": "whether a saved run has the stages asked for"},
    "sim/path.py": {"np.max(stim.k)": SETTING + ": the stimulus' length in slews",
                    "max(path.delay, 0.0)": SETTING, "max(r, R_FLOOR)": FLOOR, "max(slew, MIN_RAMP)": FLOOR,
                    "max(path.start_slew, MIN_RAMP)": FLOOR},
    "sim/points.py": {"max(1, min(jobs, MAX_JOBS))": WORKERS, "min(n, n_int)": WHERE,
                      "max(kit_grid(bench.cell, bench.flavour, bench.corner)[1])": SETTING + " (settle per F of the grid)"},
    "sim/pool.py": {"max(1, len(os.sched_getaffinity(0)))": WORKERS,
                    "max(1, limit // max(1, plan.points_per_arc))": WORKERS,
                    "max(1, n_jobs)": WORKERS, "max(1, sum(self.client.nthreads().values()))": WORKERS,
                    "max(liberty_in.read_header(flavour, corner).templates.values(), key=lambda t: len(t[2]) * len(t[3]))":
                        "the progress line's estimate of a cell's points before it is planned",
                    "max(1e-9, time.time() - (self.sweep_start or self.start))": "the progress line's rate"},
    "sim/results.py": {"min(t_to, float(t[-1]))": "a crossing search kept inside the waveform",
                       "max(t_from, float(t[0]))": "a crossing search kept inside the waveform"},
    "sim/seq.py": {"max(1, min(sessions, len(jobs)))": WORKERS,
                   "max(job.pts.tstop[ip].at(dict(env, x=x)), env.get(\"tsmin\", 0.0))": SETTING,
                   "max(tstop, env.get(\"tsmin\", 0.0))": SETTING,
                   "max(p.lead(sd), p.lead(sc) - xmin)": SETTING + " (when the search's edges start)",
                   "max(p.lead(sd) - xmin, p.lead(sc))": SETTING + " (when the search's edges start)"},
    "sim/sweep.py": {"max(1, n_cap)": "how many slews the pin capacitance is taken over (at least one)",
                     "max(grid_2, default=0.0)": SETTING + " (settle per F of the grid)"},
    "sim/walk.py": {"min(count.values())": WHERE, "min(count[(v, i)] for i in range(n))": WHERE,
                    "min(need(i) for i in choices)": WHERE, "max(0, REPEAT - count[(w, j)])": WHERE},
    "sim/wire.py": {"max(r.ceff_slew.slew + r.ceff_delay.delay for r in reductions.values())": SETTING,
                    "max(max(r.elmore) for r in reductions.values())": SETTING,
                    "max(max(a.delay(e, rcv_slew, rcv_load) + a.slew(e, rcv_slew, rcv_load) for e in (True, False)) "
                    "for a in (r.arc() for r in w.receivers))": SETTING,
                    "max(rcv, 0.0)": SETTING, "np.max(stim.k)": SETTING + ": the stimulus' length in slews"},
}


# ---------------------------------------------------------------- the scan

@dataclass(frozen=True)
class Pick:
    file: str       # under src/dialload
    line: int
    span: tuple[int, int]   # character offsets of the call in the file
    text: str       # the call's source text, whitespace folded

    def __str__(self) -> str:
        return f"src/dialload/{self.file}:{self.line}: {self.text}"


def _is_pick(node: ast.Call) -> bool:
    f = node.func
    name = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else None
    if name in PICKS:
        return True
    if name != "sorted":
        return False
    # a worst-first sort: reverse=True, or a key that negates
    for kw in node.keywords:
        if kw.arg == "reverse":
            return True
        if kw.arg == "key" and isinstance(kw.value, ast.Lambda) and isinstance(kw.value.body, ast.UnaryOp) \
                and isinstance(kw.value.body.op, ast.USub):
            return True
    return False


def _locator(text: str):
    """(line, byte column) as ast gives them -> character offset in text."""
    lines = text.splitlines(keepends=True)
    starts = list(itertools.accumulate((len(row) for row in lines), initial=0))
    return lambda line, col: starts[line - 1] + len(lines[line - 1].encode()[:col].decode())


def picks() -> list[Pick]:
    """Every min/max (numpy's too) call and worst-first sort in the package."""
    found = []
    for path in sorted(PACKAGE.rglob("*.py")):
        text = path.read_text()
        at = _locator(text)
        for node in ast.walk(ast.parse(text)):
            if isinstance(node, ast.Call) and _is_pick(node):
                span = (at(node.lineno, node.col_offset), at(node.end_lineno, node.end_col_offset))
                found.append(Pick(str(path.relative_to(PACKAGE)), node.lineno, span,
                                  " ".join(ast.get_source_segment(text, node).split())))
    return found


def edited(swap: Swap) -> tuple[int, int]:
    """Character offsets in the product's file of the characters the row changes."""
    text = (PACKAGE / swap.file).read_text()
    at = text.find(swap.old)
    head = next(i for i, (a, b) in enumerate(zip(swap.old, swap.new)) if a != b)
    tail = next(i for i, (a, b) in enumerate(zip(swap.old[::-1], swap.new[::-1])) if a != b)
    return at + head, at + len(swap.old) - tail


def covered(p: Pick) -> bool:
    """A row changes characters inside the call, or a NOT_JUDGED entry of its file holds it
    (whitespace folded)."""
    for s in SWAPS:
        if s.file == p.file and (PACKAGE / s.file).read_text().count(s.old) == 1:
            a, b = edited(s)
            if p.span[0] <= a and b <= p.span[1]:
                return True
    return any(p.text in " ".join(t.split()) for t in NOT_JUDGED.get(p.file, {}))


# ---------------------------------------------------------------- the scratch copy

def scratch_package(dest: Path, swap: Swap | None) -> Path:
    """A copy of src/dialload under dest/src with the row's edit made; returns dest/src (for
    PYTHONPATH). AssertionError when the row no longer applies."""
    src = copy_package(dest)
    if swap is not None:
        target = src / "dialload" / swap.file
        text = target.read_text()
        n = text.count(swap.old)
        assert n == 1, f"{swap.label}: the text is in the file {n} times, not once (the row no longer applies)"
        target.write_text(text.replace(swap.old, swap.new))
    return src
