Shared guard rings of the NMOS fingers broke the n-tip implant spacing
======================================================================

The first drawing of stage 1 placed the NMOS input-pair fingers and the CMFB1 quad at a pitch where each finger's guard ring lay exactly on its neighbour's, so one p-tap strip served both. Magic's DRC on the cell was clean, but ``signoff run signoff/stage1.toml --only drc,lvs,pex`` failed drc on hvntm.2 (minimum spacing of the high-voltage n-tip implant, 0.7 um) in both decks: 18 places in KLayout's and 36 in Magic's full rules, all between neighbouring NMOS fingers.

Cause. Each generated 5 V NMOS carries its own n-tip implant, 0.185 um beyond its n-diffusion. With the ring shared, the n-diffusions of two neighbours are 1.05 um apart, so their implants are 0.68 um apart. The PMOS fingers have no such implant and passed with shared rings.

Fix. The NMOS fingers keep rings of their own, 0.7 um apart, and each ring is tied to avss through its own stub. The same run then passes drc in both decks. The PMOS input pair still shares its rings.
