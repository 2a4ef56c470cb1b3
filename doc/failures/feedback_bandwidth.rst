Closed-loop bandwidth below the plan's window
=============================================

With Cf of 20 um by 20 um (about 0.8 pF) across each Rf, the closed-loop bandwidth at tt came out at 34.7 kHz in schematic block runs of stage 2 with the real feedback network (decks made while it was designed, not among the project's benches), below the 35 kHz to 50 kHz window that the wake-up budget assumes.

Cause. The 105 units of each Rf carry their own capacitance to the substrate, which adds to Cf.

Fix. Cf is 19 um by 19 um (about 0.74 pF). The block runs then gave 38.1 kHz at tt, 46.1 kHz at fast and 32.1 kHz at slow, where Rf and Cf are both high. Wake-up at slow was 41.2 us in the sign-off run on the schematic at that time, inside its limit.

Those block runs are not repeatable from the project. The gain bench now prints the closed-loop bandwidth of the whole channel: 34.6 kHz at tt, 27.1 kHz at slow and 45.3 kHz at fast in the sign-off run ``signoff run signoff/dunlin_bridge.toml``, with stage1 and rfb extracted. The figure at tt lies just under the window, which is listed in signoff/pending. Wake-up, which the window protects, is 39.75 us at slow in the same run.

The window was met once the chopped variant needed a faster loop at slow (design-failure note "Chopped rows lost at the ends of the clock range"). Cf is now 17.7 um by 17.7 um (0.640 pF drawn). Magic's extraction adds 28.5 fF of metal3 to metal4 coupling across each capacitor that is not real, so the size was set to keep the bandwidth inside the window both with and without that term: 39.39 kHz at tt, 30.62 kHz at slow and 51.84 kHz at fast extracted (``signoff sim signoff/dunlin_bridge.toml gain --corner tt,slow,fast``), and 40.99 kHz at tt without the coupling (feedback network layout, section Feedback capacitor). Wake-up at slow is 34.85 us in the same kind of run of the wakeup bench.

