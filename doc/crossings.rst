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
fast_hot   ff       1.14 V  105 °C  typical     7.2116 to   126.45 %
                                                8.3662 GHz
slow_bcs   ss       1.14 V  105 °C  best case   7.5901 to   133.13 %
                                                8.7845 GHz
fast_wcs   ff       1.26 V  -40 °C  worst case  7.1022 to   120.63 %
                                                8.3777 GHz
=========  =======  ======  ======  ==========  ==========  ===========

The figures are schematic, from `make crossings` run on commit 1df5612, whose
oscillator, bank, divider and first-cut amplitude loop netlists are those of
commit ff1ab63. The range rows (at most 7.8 GHz at the bottom, at least
8.2 GHz at the top, overlap at least 20 %) hold at the three crossings that
gave figures. At slow_cold the band 31 preset missed its settled run by
13.67 MHz against the bench's 5 MHz, because the first-cut amplitude loop
settled at 0.43 V there, so the bench stopped before the range.

The crossings have not been run again since the tail-gate amplitude loop
replaced the first cut. Settling runs of that loop at slow_cold, outside the
benches, regulate band 0 at 0.47 V, and band 31 still rings between 0.39 and
0.55 V with a period near 90 ns after 300 ns (design notes, "Slow and cold
crossing with the tail-gate filter"). Both items stand in the pending list
(crossing_slow_cold and crossings_rerun).
