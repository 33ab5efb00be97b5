# 72 Comparator figures within the model budget

The model bench must stay under about 3 minutes of CPU per corner. kickback.sp took 150 s of CPU at tt alone, because its offset search runs 28 transients with 10 ps steps before the four measurement runs. The kickback it finds is 0.0001 fC, and the offset of the nominal comparator is below 0.1 mV.

model_comparator.sp takes the offset with the eight halvings of comparator_offset.sp (20 ps steps, 98 uV resolution) and runs one kickback transient for each decision, with 10 ps steps as in kickback.sp. It prints the signed charge of each decision, which the model applies after every strobe.
