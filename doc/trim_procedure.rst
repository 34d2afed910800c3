Trim procedure
==============

Every channel has a 4-bit trim code that shifts its threshold. The production trim measures
the threshold of each code of each channel from an S-curve, picks the code whose threshold
lies nearest the target (1000 e unless told otherwise) and writes a code table.
``taypix/trim.py`` reads S-curves recorded by a DAQ or drives a live measurement point by
point, so a tester and the channel model run the same procedure.

Thresholds
----------

A code's threshold is the charge at which half of the injections give a hit. We sort the
recorded points of one code by charge and bisect over them. The bisection keeps the lowest
point below 50% occupancy and the highest point at or above it until the two are neighbours,
and the threshold is read on the straight line between them. Only that pair enters the
result, so noise on the points near 50% goes straight into the threshold. On error-function
curves with 120 e of noise, scanned in 50 e steps, the threshold error was 13 e rms at 100
injections a point and 4 e rms at 1000 (320 codes each, drawn with fixed seeds). We therefore
recommend 1000 injections a point near the threshold for a dispersion measured against 40 e.

A bisection finds one crossing of 50%. A curve that crosses more than once, through a glitch or
a scan finer than its noise, is reported with the span of its crossings and the threshold that
was taken, so it can be measured again.

A curve whose occupancy falls as the charge rises is refused, because it means that hits and
misses were swapped or that the charge has the wrong sign.

Choice of code
--------------

The chosen code is the one whose threshold is nearest the target, and the lower code wins a
tie. The choice does not depend on the order of the thresholds. A DAC wired in reverse, or one
whose bits are swapped, still gets the code that lands nearest the target, because every code
is measured. Such channels are reported as warnings, and so are channels whose whole range
misses the target, where the chosen code sits at the end of the range. Warnings do not stop the
table.

Codes outside the scan
----------------------

At the ends of the trim range some codes have no 50% point inside the scan. A low code of a
low-offset pixel can put the threshold below the baseline, and its comparator then sits high
at rest and gives no hit at any charge. A noisy code gives hits at every charge, and a high
code of a high-offset pixel can lie above the top of the scan. We call a code outside the scan
when its occupancy is at or above 50% at every recorded charge, or below 50% at every charge.
Its threshold is unknown. We only know the least distance it could have from the target:

- at or above 50% from the lowest charge L: target - L if the target is above L, else 0
- below 50% up to the highest charge H: H - target if the target is below H, else 0

A code outside the scan is never chosen. The channel is trimmed from its other codes only when
the chosen code is nearer the target than the least distance of every code outside the scan.
Otherwise the channel is refused with its codes outside the scan named, and so is a channel in
which every code is outside. A trimmed channel with codes outside the scan gets a warning that
names them and the occupancy that was seen. Its thresholds hold only the codes that have one.

A code whose threshold lies within the noise of the lowest charge is not outside the scan. Its
occupancy starts near 50% and can dip below it further up, and such a curve is refused. We
therefore start the scan at -500 e (the opposite edge on the injection capacitor), well below
any threshold that still gives hits, and end it at 3000 e.

Input
-----

The input is a CSV file with a header line and one row for each charge of each code of each
channel. Columns may come in any order, and extra columns are ignored. Blank lines and lines
that start with ``#`` are skipped.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - ``channel``
     - channel number, an integer of 0 or more
   * - ``code``
     - trim code, an integer from 0 to 15 (0 to codes - 1 with ``--codes``)
   * - ``charge_e``
     - injected charge in electrons, a finite number
   * - ``injections``
     - injections made at that charge, an integer of 1 or more
   * - ``hits``
     - hits counted, an integer from 0 to ``injections``

Example::

   channel,code,charge_e,injections,hits
   0,0,250,100,2
   0,0,300,100,50
   0,0,350,100,98

Output
------

The code table has one row per channel, sorted by channel, below a comment line that records
the target. The threshold is the measured threshold of the chosen code.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - ``channel``
     - channel number
   * - ``code``
     - chosen trim code
   * - ``threshold_e``
     - threshold at that code in electrons, to 0.1 e

Example::

   # target_e=1000
   channel,code,threshold_e
   0,14,1000.0
   1,9,988.2

The table is written to a temporary file in the output's folder and renamed over the output
once it is complete. The table gets the same permissions as any new file under the user's umask. A run that fails at any point leaves no partial table, and an earlier
table at the same path stays as it was.

Command line
------------

::

   python3 -m taypix.trim SCURVES.csv --target 1000 --out CODES.csv

``--target`` is in electrons (default 1000) and ``--codes`` gives the number of trim codes
(default 16). With ``--channels N`` the file must cover exactly channels 0 to N - 1 (256 for
a 16 by 16 matrix), which catches a channel that the DAQ dropped. A summary line goes to
standard output and warnings go to standard error.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - table written, perhaps with warnings
   * - 1
     - data refused or a file could not be read or written, and no table written
   * - 2
     - wrong command line

Refused data
------------

The whole file is checked before anything is written, and every problem found is listed with
its line number. The following are refused:

- a header that lacks a column, or names one twice, or a file with no header or no points
- a field that is not a number, a count that is not an integer, or a charge that is not finite
- a row with more or fewer fields than the header
- a negative channel, code or hit count, or fewer than one injection
- more hits than injections
- a code outside 0 to codes - 1
- a point repeated (same channel, code and charge), since counts from repeated scans must be
  summed before the trim
- a channel that lacks a code
- with ``--channels``, a channel missing from the file or beyond the count
- a code whose occupancy falls as the charge rises, or that has a single charge
- a channel whose codes outside the scan could lie nearer the target than the chosen code, or
  whose every code is outside the scan

Live measurement
----------------

``trim_live(measure, channels)`` runs the same procedure against a DAQ or the channel model.
``measure(channel, code, charge_e)`` injects at one charge and returns ``(injections, hits)``.
For each code the bisection measures both ends of the range (0 to 3000 e by default), then a
fixed number of midpoints (12 by default), which leaves a bracket of 0.7 e. Each code with a
50% point in the range therefore takes exactly steps + 2 measurements. A code whose two ends
are both at or above 50%, or both below, is outside the scan. It is measured at its ends only,
and its channel is trimmed or refused by the rule for codes outside the scan. Occupancy that
falls from the low end to the high end, or counts that do not make sense, stop the run with an
error. The points measured are returned in the input format, and ``write_scurves`` stores them,
so a live run can be trimmed again from its log with the same result.

Checks
------

``tests/test_trim.py`` runs the procedure on error-function S-curves with known thresholds,
written by ``tests/cases/trim_generate.py``. The cases cover rounded and randomly drawn hits,
a charge gain off by 2, a reversed and a partly swapped code order, and two codes unequally far
from the target in both orders. Codes outside the scan are covered far from the target and
10 e either side of their least distance, in both orders and at both ends of the scan. Refused
data, failures while the table is written and the live bisection against a model of the
channel are tested too.
