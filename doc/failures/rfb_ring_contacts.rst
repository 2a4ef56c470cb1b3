Substrate ring contacts crowded at the corners
==============================================

The first draw of the feedback network's substrate ring failed Magic's own rules with 10 errors, printed as ``magic drc count 10`` in build/layout/rfb.log by ``make build/layout/rfb.gds``. They were licon.2 and mcon.2 spacing errors at the four corners of the ring.

Cause. Each side of the ring carried its own strip of diffusion contacts and of local-interconnect contacts along its whole length. Where a vertical side met a horizontal side, the two strips overlapped or came closer than the contact spacing, so Magic placed cuts from both strips too near each other.

Fix. The contact strips of the vertical sides stop 1.5 um short of each corner, where the horizontal sides' strips already tie the ring. The same build then printed ``magic drc count 0``, and ``signoff run signoff/rfb.toml`` found no violation in the KLayout deck or in Magic's full rules.
