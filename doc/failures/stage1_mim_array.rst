C1 drawn as a generator array shorted its plates
================================================

C1 is 50 um by 50 um in the schematic, but the kit's MIM generator limits a unit to 30 um on a side. The first drawing asked the generator for a 2 by 2 array of 25 um units and joined the top plates of the two columns with a horizontal metal4 strap. ``signoff extract signoff/stage1.toml stage1`` then reported no MIM device in the layout, 21 nets against 22 in the schematic, and one net that held both cmout and cmref.

Cause. Even with bconnect 0 each generated unit carries a via3 strip on metal4 at its right edge, tied to its bottom plate. The strap between the columns crossed the left column's strip and joined the top plates to the bottom plates, so the extractor saw a shorted capacitor and dropped it.

Fix. The four units now stand in one column. Their top plates are joined by a vertical metal4 spine that stays left of the bottom-plate strips, and their bottom plates share one metal3 sheet. The next extraction matched the schematic, with the four units merged into one device of the schematic's area.
