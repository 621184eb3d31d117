# Filter model THD off by up to 9 dB at the fast corners

The first long records of the model gave a THD at 10 MHz and 200 mVpp that missed the transistors' thd
row (as the Results section of the README gives it) by 7.5 dB at ss_cold (-40.2 against -47.7 dB),
8.8 dB at ff_cold (-42.3 against -51.1 dB) and 8.6 dB the other way at ff_hot (-65.4 against -56.8 dB).
The model bench then fitted the transconductor's odd transfer curve to seventh order out to 0.4 V
differential and passed only g3 and g5 to the model.

## Cause

The doublet's two pairs cancel most of each other's third-order term, so its curve carries large fifth-
and higher-order terms (at ff_cold, g5 came out positive over 0.4 V and negative over 0.2 V). A fit that
reaches well beyond the swing the filter sees folds those terms into g3 and g5, and dropping g7 made it
worse.

## Fix

The bench now sweeps the cell and the buffer out to 0.2 V differential, the peak of the largest long
record (400 mVpp), and fits exactly the fifth-order curve that the model uses. With the same cutoff
parameters, THD at 200 mVpp came to -47.7 dB at ss_cold, -51.0 dB at ff_cold and -57.4 dB at ff_hot
(a refit of the stored sweeps, then `make model-records`). A third-order curve over 0.2 V gave -43.1,
-45.5 and -57.1 dB.
