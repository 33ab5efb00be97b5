# 88 The flow stops at the floorplan under make test

## Failure

CI on a fresh clone of commit 3738fce, in which `make test` first ran pytest and signoff side by side with `make -j2`, failed the three flow rows. The flow bench stopped within seconds: "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". The same flow had passed when run by `python3 -m menta.flow_bench build/flow` outside make.

## Cause

make passes its flags, -j2 and its job server included, to every command below it through MAKEFLAGS. signoff ran the flow bench, and flow/run_flow.sh called the stock flow's make, which then started its steps in parallel and asked for the floorplan's constraints before the step that writes them.

## Fix

flow/run_flow.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the stock flow. A run of flow/run_flow.sh from a make with -j2 then passed the floorplan and went on to routing.
