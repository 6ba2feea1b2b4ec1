# Tying a signoff run to its commit

report.json records the sha256 of every file that a run read, but not the commit. The first collect named HEAD (4b82735) and refused the core run, because tests/faults/bwell_on_sb.patch changed at 4b82735, after that run. collect now compares each run's inputs with the files of the commit given by --commit (HEAD by default) and leaves out only the build products that git ignores. On a mismatch it names the recent commits whose files do match. The records in runs/ci were collected with --commit 8d2b95b, the commit of the README's results. Its files equal the inputs of both runs, as do those of b22a7ea and 1ef48e6.
