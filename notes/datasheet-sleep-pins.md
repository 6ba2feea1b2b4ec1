# Datasheet: the pin table refused records older than SLEEP

Once SLEEP was in cells/karlin.spice and in the port list of tools/datasheet.py, `datasheet.py write` stopped on the committed records with "runs/ci/pins.csv has no pin SLEEP". The pins in runs/ci come from the macro's LEF of the last CI run, which is older than the port, and the writer treated a missing pin as a broken record.

Fix: collect already refuses a LEF that lacks one of the ports, so at write time a missing pin can only be a port newer than the records. The macro's pin table now marks such a pin "not in the records" and lists it under what is missing, as other sections do for records older than their bench. The fake LEF of the datasheet tests gained a SLEEP pin for the same reason.
