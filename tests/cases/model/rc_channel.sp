* single-pole test network in the place of trace3: victim 200 ohm into 0.1 pF, neighbours apart
.subckt rcnet n1 n2 n3 f1 f2 f3 vss
r2 n2 f2 {200*rscale}
c2 f2 vss {0.1p*cscale}
r1 n1 f1 1k
c1 f1 vss 10f
r3 n3 f3 1k
c3 f3 vss 10f
.ends rcnet
