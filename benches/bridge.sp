* todzero bench bridge

* The arms move by +-ratio in opposite pairs, so OUTP - OUTN = ratio x (TOP - BOT)
* and each output sees about 2.5 kOhm.
.subckt bridge TOP BOT OUTP OUTN ratio=0
rtopp TOP OUTP {5k * (1 - ratio)}
rbotp OUTP BOT {5k * (1 + ratio)}
rtopn TOP OUTN {5k * (1 + ratio)}
rbotn OUTN BOT {5k * (1 - ratio)}

* pad and board capacitance of the bridge nets
cpadp OUTP 0 2p
cpadn OUTN 0 2p
cpadt TOP 0 2p
.ends
