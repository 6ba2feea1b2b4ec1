# Planted fault's layout build failed one time in three

In the CI run at commit 162365a the layout fault bwell_on_sb was refused as "the fault's build failed". The build log showed layout/core.py stopping in the kit's PCell library, which could not delete /tmp/bondpad_code_pre.py. The library writes each preprocessed PCell module under a fixed name in the temporary folder and deletes it after loading, so when signoff built the two faults of signoff/core.toml at once, one process deleted the other's file. Three runs of the faults alone failed once. layout/core.py now points the temporary folder at a fresh folder of its own while the library loads.

The same library left a warning about doc/core_layout.png's backup when make long and make linerate were started together in one clone, since both rebuilt the layout. make layout now rebuilds build/layout/core.gds only when layout/core.py is newer.
