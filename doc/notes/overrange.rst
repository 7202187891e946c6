Alignment: inputs past the outer dummies
========================================

With the outer dummy pairs the folders keep crossing up to boundary 78 and down
to -14, so the fine position repeats past the ends of the range. The convert
bench at tt read 47 for +600 mV and 16 for -600 mV: coarse said the top or bottom
fold, the fine position said the far half of the next one, and the alignment
moved the fold back by one. Two range comparators now sit on the string taps of
boundaries 66 and -2, and the controller reads 63 above the first and 0 below the
second. The same bench then read 63 and 0 for +-410 and +-600 mV.
