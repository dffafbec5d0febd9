Corner crossings
================

The sign-off corners pair slow devices with a low supply, high temperature and
worst-case passives, and fast devices with the opposite. The oscillator's range
also depends on the crossings that these pairs leave out, so `make crossings`
runs the vco bench in its range mode (short decks with div2q at both ends of
every band, after the band presets are checked against settled runs) at four
of them. It runs outside CI.

=========  =======  ======  ======  ==========  ==========  ===========
crossing   devices  supply  temp    passives    range       band overlap
=========  =======  ======  ======  ==========  ==========  ===========
slow_cold  ss       1.14 V  -40 °C  typical     no figure   no figure
fast_hot   ff       1.14 V  105 °C  typical     7.1961 to   127.04 %
                                                8.3385 GHz
slow_bcs   ss       1.14 V  105 °C  best case   7.5856 to   132.78 %
                                                8.7751 GHz
fast_wcs   ff       1.26 V  -40 °C  worst case  7.1059 to   121.60 %
                                                8.3762 GHz
=========  =======  ======  ======  ==========  ==========  ===========

The figures are schematic, from the command of `make crossings` with four
runs at a time in place of two (``signoff sim crossings/overquadclock.toml
vco --corner slow_cold,fast_hot,slow_bcs,fast_wcs -j 4 --out
build/crossings``) on the circuits of commit dc092e3. The range rows (at
most 7.8 GHz at the bottom, at least 8.2 GHz at the top, overlap at least
20 %) hold at the three crossings that gave figures. Each range run took
775 to 839 CPU seconds.

The amplitude loop settles at every crossing. The settled end bands are:

=========  ====  =========  =======  ===========
crossing   band  amplitude  vtail    preset miss
=========  ====  =========  =======  ===========
slow_cold  0     0.4698 V   0.5025   -0.24 MHz
slow_cold  31    0.4523 V   0.5414   -14.66 MHz
fast_hot   0     0.7048 V   0.4587   +0.21 MHz
fast_hot   31    0.7060 V   0.5194   -0.34 MHz
slow_bcs   0     0.7118 V   0.5378   -0.04 MHz
slow_bcs   31    0.6889 V   0.6160   +0.14 MHz
fast_wcs   0     0.5726 V   0.4174   -0.14 MHz
fast_wcs   31    0.5659 V   0.4504   -0.63 MHz
=========  ====  =========  =======  ===========

At slow_cold the band 31 preset misses its settled run by more than the
bench's 5 MHz, so the bench stops before the range. The loop is settled
there, but the short decks measure from 2 ns while the oscillator at that
crossing takes about 5.5 ns to build its amplitude (design notes, "Band 31
preset at slow and cold"). The item stays in the pending list as
crossing_slow_cold.
