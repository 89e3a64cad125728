.. Figures from the values of the clean-clone CI run of commit 381c473 (signoff/bypass_lna.toml, crossings.toml and tolerance.toml), read from build/signoff/*/spec/values.csv and the S-parameter testbenches' logs.

.. list-table:: Rows at the nominal point and over the tolerance set, extracted layout
   :header-rows: 1
   :widths: 24 12 22 8 26 8

   * - Row
     - Limit
     - Worst at five corners and six crossings
     - Margin
     - Worst over the tolerance set
     - Margin
   * - Gain-mode S21, least in band
     - at least 12 dB
     - 12.55 dB (ss_bcs_hot)
     - 0.55 dB
     - 12.31 dB (ss_bcs_hot, L_O 3% low)
     - 0.31 dB
   * - Gain-mode S11, greatest in band
     - at most -8 dB
     - -9.15 dB (ff_cold)
     - 1.15 dB
     - -8.65 dB (ff_cold, 25 fF at the ports)
     - 0.65 dB
   * - Rollett K, least from 1 to 30 GHz
     - at least 1
     - 1.131 (ff_cold)
     - 0.131
     - 1.053 (ff_wcs_cold, L_E 3% low)
     - 0.053
   * - abs(S11 S22 - S12 S21), greatest
     - at most 1
     - 0.666 (ff_cold)
     - 0.334
     - 0.682 (ff_wcs_cold, 25 fF at the ports)
     - 0.318
   * - Bypass S21, least in band
     - at least -6 dB
     - -5.55 dB (ss_hot)
     - 0.45 dB
     - -5.69 dB (ss_hot, 25 fF at the ports)
     - 0.31 dB
   * - Bypass S11, greatest in band
     - at most -7 dB
     - -8.33 dB (ss_cold)
     - 1.33 dB
     - -7.80 dB (ff_wcs_cold, 25 fF at the ports)
     - 0.80 dB
   * - Gain-mode S22, greatest in band (own row, five corners)
     - at most -10 dB
     - -10.31 dB (ss_hot), -11.09 dB at the crossings (ss_cold_high)
     - 0.31 dB
     - -9.64 dB (ff_cold, L_O 3% low), not held there
     -
   * - Bypass S22, greatest in band
     -
     - -12.52 dB (ff_cold)
     -
     - -12.37 dB (ff_cold, all coils 3% low)
     -
