* Records printed between operating points that ngspice reaches by gmin stepping, whose notes go to
* stderr: 40 points of 12 records, over 4096 bytes of stdout, so that a fully buffered stdout is
* flushed in the middle of a record line, where the next note lands.
I1 0 a 1m
D1 a 0 dmod
.model dmod d
.option noopiter

.control
set num_threads=1
set numdgt=17
let point = 0
while point < 40
  let rec_index = point
  print rec_index
  let field = 0
  while field < 12
    set name = "$&field"
    let rec_value_{$name} = point * 100 + field + 0.123456789
    print rec_value_{$name}
    let field = field + 1
  end
  op
  destroy
  let point = point + 1
end
.endc
.end
