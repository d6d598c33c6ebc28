# A standard-threshold cascode starved Mf

Mf was cascoded to take its output conductance off O1, with the cascode's gate on DG so that no extra bias current is needed. Mf's Vsd is then the diode's Vsg less the cascode's. With a pfet_01v8 cascode (W=200 L=0.5) that difference was too small, Mf went into triode and its current fell from about 9 to 5 uA, so the sinks pulled O1 down by 4.1 uA at tt (ffrc bench, schematic) and the regulator read a VOUT error of 2.5% at 50 uA.

The cascode is a pfet_01v8_lvt, whose lower threshold leaves Mf about a quarter of a volt. Mf still carries a few percent less per finger than the diode at its lower Vsd, so it has 75 fingers against Md's 8 (K = 9 by current). The VOUT error at 50 uA fell from 0.72% without a cascode to 0.33% at tt.
