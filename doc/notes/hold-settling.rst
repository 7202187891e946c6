Hold settling with 450 uA strings
========================================== ======== ======== ========
Strings                                    tt       ss_cold  ff_hot
========================================== ======== ======== ========
600 uA loaded and drive strings, before    0.81 mV  1.70 mV  2.52 mV
600 uA, native bodies on VSS, VB diode              2.75 mV
450 uA loaded and drive strings            2.41 mV  4.38 mV  5.46 mV
450 uA loaded, 600 uA drive                         3.61 mV
450 uA loaded, 750 uA drive                         3.09 mV  2.80 mV
450 uA loaded, 900 uA drive (as drawn)     0.74 mV  2.72 mV  2.11 mV
========================================== ======== ======== ========

The loaded strings went to 450 uA on segments a third longer to leave slow mode
room for the step servo, and the loaded string's own time constant grew with them.
The drive strings run only in fast mode, so their current costs fast-mode power
alone: 900 uA each is about 1.6 mW more than 450 uA. A drive string with twice the
current has segments of half the resistance, so its linked taps sit where the
loaded string's do.
