# Flow bench: slack printed as zero

The first timing script of the flow bench printed `setup_slack_ps = 0.00` and `hold_slack_ps = 0.00` at both corners, while `report_worst_slack` in the same session gave 639.06 and 7.29 at the slow corner.

The script formatted `sta::worst_slack_cmd` as if it returned the SDC's picoseconds. It returns seconds, whatever unit the Liberty and the SDC use, so every slack under 5 ns rounded to 0.00. A zero slack meets a row whose limit is "at least 0", so the row would have passed on any layout whose slack lay between -5 and 5 ns.

Fix: `flow/timing.tcl` scales the value by 1e9 and prints `setup_slack_ns` and `hold_slack_ns` to four places, and keeps the `report_worst_slack` lines in its log beside them. The bench reads each figure from a line of its own that must appear exactly once, and fails on a missing line. On the run `flow_sim` the printed figures agree with the reports of the same session.

| Corner | report_worst_slack, setup (ps) | setup_slack_ns | report_worst_slack, hold (ps) | hold_slack_ns |
|---|---|---|---|---|
| slow (WC Liberty) | 639.06 | 0.6391 | 7.29 | 0.0073 |
| fast (BC Liberty) | 976.42 | 0.9764 | 11.13 | 0.0111 |
