* -----------------------------------------------------------------------------------------------------
* electrode.spice   Randles electrode and shield of the benches
* -----------------------------------------------------------------------------------------------------
* Rs 1 kOhm, Rct 200 kOhm parallel Cdl 100 pF, counter electrode held at VREF through 100 Ohm.
* Inner nets: dl (double layer, the node that .ic sets) and ce.
* A deck sets another double layer with .param electrode_cdl after this file, or cdl on the instance.
* Zero leaves Rs and Rct alone.
.param electrode_cdl = 100p

.subckt electrode ELEC CE_REF GUARD VSSA cdl={electrode_cdl}
Rs    ELEC dl   1k
Rct   dl   ce   200k
Cdl   dl   ce   {cdl}
Rce   ce   CE_REF 100

* shield
Cshield ELEC  GUARD 5p
Cguard  GUARD VSSA  20p
.ends electrode
