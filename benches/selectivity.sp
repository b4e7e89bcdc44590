* the func tone's record and its measure: tap current swing over the last 10 ms of 30 ms

.options method=gear klu
.tran 10u 30m 0 10u

.meas tran ipp1 pp i(vamp1) from=20m to=30m
.meas tran ipp2 pp i(vamp2) from=20m to=30m
.meas tran ipp3 pp i(vamp3) from=20m to=30m
.meas tran ipp4 pp i(vamp4) from=20m to=30m
.meas tran ipp5 pp i(vamp5) from=20m to=30m
.meas tran ipp6 pp i(vamp6) from=20m to=30m
.meas tran ipp7 pp i(vamp7) from=20m to=30m
.meas tran ipp8 pp i(vamp8) from=20m to=30m
.meas tran ippmax param='max(max(max(ipp1,ipp2),max(ipp3,ipp4)),max(max(ipp5,ipp6),max(ipp7,ipp8)))'
.meas tran selectivity_db param='20*log10(ippmax/ipp8)'

.save i(vamp1) i(vamp2) i(vamp3) i(vamp4) i(vamp5) i(vamp6) i(vamp7) i(vamp8)
