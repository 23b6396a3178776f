# logic: checker counts of the training windows read in RUN

## 1. Failure

The first run of the logic bench ended three cases with checker errors although training had placed every threshold within one code of the model's eye centre. The bring-up case read 35,100 errors in 57,728 symbols from the ERRORS and SYMBOLS registers right after RUN was reached, and the idle and REFINE cases failed the same way (logic bench, no corner, slicer model, seed 1, run on the working tree before commit a9923d7, which holds the change below).

## 2. Cause

The checker counts in the CK250 domain and its counts reach CLK_REF only at the end of a count window. The last window before RUN belongs to REFINE, where the checker had locked on data decided at trial codes and counted their errors. Until the first window of RUN came back, the registers showed that snapshot. Probing the checker itself in RUN gave 0 errors in 2,080 symbols one microsecond later.

## 3. Fix

The sequencer keeps a flag that is cleared on entry to RUN and set when the first window of RUN returns. That window starts with the checker cleared. Until the flag is set, STATUS shows the checker unlocked and ERRORS and SYMBOLS read zero.

## 4. Results

All ten cases of the logic bench pass at commit 1c59997. The bring-up case reads 0 errors in 1,952 symbols and the idle case 0 errors in 3,104 symbols after resume (logic bench, no corner, slicer model, seed 1). These counts come from a behavioural model of the slicers with 1.5 mV rms noise and prove no error rate.
