Vbe of one npn13G2 unit at 1 nA at -40, 27 and 90 C
* The source of low_table in benches/solve.tcl: tests/solve.test runs it
* with header.spice holding one hbt corner of the kit (typ, wcs, bcs).
.include header.spice
ib 0 c 1n
xq c c 0 0 npn13G2 nx=1
.control
foreach celsius -40 27 90
  option temp = $celsius
  op
  let value = v(c)
  echo "vbe_1na $celsius $&value"
  destroy all
end
.endc
.end
