* an instance line with nets alone
.subckt cell a b
X0 a b
.ends cell
