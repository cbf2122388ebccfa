* control block that never ends
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
let count = 0
while count >= 0
  let count = count + 1
end
.endc
.end
