# datasheet: the agreement bench's transistor rows were tagged as model rows

The datasheet written from the clean-clone run of commit 51cf5b6 tagged function_typ, function, active_power and int2_memory as "model against extracted", and their status read "met, model against transistors". These four rows read the agreement bench's five transistor runs alone, and no model figure enters them.

Cause: meas/datasheet.py chose the tag by bench, and it tagged every row of the agreement bench as a comparison with the model. That was right while the bench printed estimate_error alone. Since the function, power and int2_memory rows moved onto the same bench, it no longer is.

Fix: the tag now follows the row's figure. agreement.estimate_error is the one model comparison, and the bench's dc_error, power_mw and int2_step_error are tagged extracted. tests/test_datasheet.py checks each of the four figures. doc/datasheet.md, written again from the run of commit fa0554b, tags the four rows extracted (review finding 44).
