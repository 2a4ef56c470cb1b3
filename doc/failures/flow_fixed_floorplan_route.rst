Routing violations with a fixed floorplan
=========================================

The first configuration of the stock flow fixed the die at 80 um by 80 um and the core at 60 um by 60 um with a placement density of 0.5. Detailed routing of chop_ctrl then began with 29 violations in its first pass (met1 shorts and spacing, a few on met2) and still had 2 after the fifth pass over stubborn tiles, where the run was stopped. That run was made with the configuration as it stood before flow/config.mk was committed, with the flow's make target finish in build/flow.

Cause. Not traced to single cells. The fixed core was about one and a half times the 2477 um2 that 40% utilisation gives, with the pins on a die edge 10 um from it, and the violations stood from the router's first pass.

Fix. The core is sized from the cells at 40% utilisation, as in the flow's own example for sky130hd, with a placement density of 0.6. Detailed routing then ends with no violation (route_violations = 0 in `signoff sim signoff/dunlin_bridge.toml flow --out build/runs/flow`).
