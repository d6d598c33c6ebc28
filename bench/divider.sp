Divider ratio at the regulated output
.include ../design/divider.spice

* OUTPUT
* VOUT at 1.2 V through the pass device's output resistance at light load.
Vout drive 0 1.2
Rsource drive vout 100

* FB LOAD
* The input mux and the pair's gate draw no DC current.
Cfb fb 0 20f

Xdut vout fb 0 divider

.include divider_measures.inc
.end
