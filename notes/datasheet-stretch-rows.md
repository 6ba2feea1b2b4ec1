# Stretch rows are notes in report.json

The first collect looked up every [[spec]] row among the items of the spec check and stopped at psrr_1m. signoff lists stretch rows only as notes of the form "stretch row NAME, STATUS: TEXT". collect now reads a stretch row's status from that note and keeps its text as the reason when the row is not measured (hd3_800 has no model bench yet).
