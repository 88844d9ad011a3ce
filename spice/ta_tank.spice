.subckt ta_tank outp outn avdd

* positive side
lp outp np 0.76n
rsp np avdd 0.625
rpp outp avdd 160

* negative side
ln outn nn 0.76n
rsn nn avdd 0.625
rpn outn avdd 160

.ends ta_tank
