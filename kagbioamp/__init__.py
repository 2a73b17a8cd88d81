"""Post scripts for the kagbioamp ngspice testbenches.

Each measurement module reads a waveform file written by ngspice ``wrdata``
and prints its figures as ``name = number`` lines on standard output:

* ``python3 -m kagbioamp.thd``: distortion, output swing and common-mode
  excursion of the differential output;
* ``python3 -m kagbioamp.spike``: gain and fit error of a recorded spike train.

A measurement that cannot be made exits non-zero with a message on standard
error and prints no figure.
"""
