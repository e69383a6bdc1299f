# line 15: gate A of the nmos row is 302 nm wide, off the 5 nm grid
cell asswd
pitches 2
shift 740          # puts gate 5 beside track v5, so the A pin clears AN

param wi 300       # inverter nmos width, nm
param wn 500       # nor nmos width
param wp 980       # nor pmos width, each of the series pair

input A B
output S
net AN SM

# columns: 0 rail or S, 1 B, 2 S or SM, 3 AN, 4 rail, 5 A, 6 AN
nmos wn   VSS B S AN VSS A(w=302) AN
pmos wp   S B (SM) AN VDD A(w=wi*beta) AN

gate A 5 t3 v5
gate B 1 t4 right
gate AN 3 t5 right

m1 AN c6 n c6 p
m1 AN c6 t5 c3+ t5
m1 S c2 n c2 t3 c0 t3 c0 p
m1 B c1+ t4 v4 t4

pin A v5 t3 t4
pin B t4 v4
pin S t3 v3
