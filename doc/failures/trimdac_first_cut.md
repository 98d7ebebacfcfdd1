# Trim DAC first cut

Three faults were found while bringing up the trim DAC on its own bench (benches/blocks/trimdac.sp).

| Failing case | Cause | Fix |
|---|---|---|
| every odd code 110 nA high in transient, DNL 2.75 LSB | trapezoidal integration leaves a false gate current on 5 V devices after each edge | `.option method=gear` in every transient bench that judges nA |
| offset -77 nA at ff_hot | the PMOS unit feeding the NMOS bank had its drain at 0.75 V, where a hot 5 V PMOS gives 11 % more current | a diode-connected NMOS lifts that drain toward mid-rail |
| offset -34 nA and LSB 40.7 nA at tt | unit cells and diode banks at different drain voltages | every unit cascoded from vcp or vcn |
