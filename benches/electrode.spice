* -----------------------------------------------------------------------------------------------------
* electrode.spice   Randles electrode and shield of the benches
* -----------------------------------------------------------------------------------------------------
* Rs 1 kOhm, Rct 200 kOhm parallel Cdl 100 pF, counter electrode held at VREF through 100 Ohm.
* Inner nets: dl (double layer, the node that .ic sets) and ce.
.subckt electrode ELEC CE_REF GUARD VSSA
Rs    ELEC dl   1k
Rct   dl   ce   200k
Cdl   dl   ce   100p
Rce   ce   CE_REF 100

* shield
Cshield ELEC  GUARD 5p
Cguard  GUARD VSSA  20p
.ends electrode
