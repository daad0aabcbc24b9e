# Margin scan against the transistor lane

The margin bench compares the logic's timing-margin scan on the word model with the statistical eye, but neither
runs transistors. This study runs the schematic lane at tt at four data offsets of the scan, with the edge code
that bring-up left, and checks the data errors against the model's estimate of the BER at each offset.

`make scan-lane` runs it outside CI, in build/scan_lane/, and writes doc/scan_lane.rst from the runs.

| Step | Bench of studies/scan_lane/scan_lane.toml | Folder | Leaves |
|---|---|---|---|
| plan | plan | plan/sim/spec/plan/tt | blocks.json, plan.json, bring_up/ |
| lanes | lane, `-D point=NAME` | NAME/sim/spec/lane/tt | lane.json, lane/ |
| page | none (`scan_lane.py page`) | build/scan_lane | result.json, doc/scan_lane.rst |

The plan measures the blocks and brings the logic up on their model as the lane bench does. The four lanes
read the plan's blocks.json, checked against the checksum in plan.json, so the blocks are measured once a run and
shared by its lanes. The lanes run `SCAN_LANE_JOBS` at a time (2 by default), and each has its own folder.

## Offsets and predictions

The model's bathtub is `model.stateye.bathtub`: the statistical eye read at the D0 and D180 phases of each data
code with the edge code held, over 24 codes each side of the trained offset, less any offset whose phases leave
the eye's window of one UI each side of its centre. It takes no loop phase histogram, because the lane's codes are
fixed. From the run of offsets under 1e-9 about the best one, the outermost offset on each side is a pass point.
Beyond that run, the first offset on each side above 1e-1 is a fail point. A side that never rises above 1e-1 in
the window fails the plan.

A lane agrees when it counts at least one data error at a fail point and none at a pass point. At 1e-1 over 127
bits, 12.7 errors are expected and the chance of none is 1.5e-6. The lane compares at least 127 PRBS7 bits, aligned
and scored exactly as the lane bench scores its data bits.

## Records

build/scan_lane/run.txt holds the commit, the command, the niceness, the files that differ from the commit and the
checksums of the netlists and of model/timedomain.py, agarin/pulse.py and agarin/lane.py, at the start and at the
end. Each step's run.txt holds its signoff command and the same three checksums before and after it.
