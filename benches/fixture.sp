* Whole-filter fixture: bias source, input source resistance, loads, pads, controller pin resistance.
* A deck that includes it drives vdd, ip_src, in_src, sclk_src, sdi_src and rst_src, and places xdut.

* 1 uA bias from the bench, with 100 Mohm and 1 pF of source impedance
iib 0 ib 1u
rib ib 0 100meg
cib ib 0 1p

* 10 kohm per input side
rsp ip_src inp 10k
rsn in_src inn 10k

* 1 pF per output
clp outp 0 1p
cln outn 0 1p

* test pads: pad and probe capacitance
ctp tstp 0 2p
ctn tstn 0 2p

* controller pins through 1 kohm
rsclk sclk_src sclk 1k
rsdi sdi_src sdi 1k
rrst rst_src rst_n 1k

* gm_in's P trim at code 32, the untrimmed design value
vptrim0 ptrim0 0 0
vptrim1 ptrim1 0 0
vptrim2 ptrim2 0 0
vptrim3 ptrim3 0 0
vptrim4 ptrim4 0 0
vptrim5 ptrim5 0 {vdd}
