* biasgen stand-in whose only use is its sha256 in biasgen_montecarlo_three.txt
.subckt biasgen vdd vss iout
r1 vdd iout 100k
.ends biasgen
