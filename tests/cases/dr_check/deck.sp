* test deck
* expect: 50 69.5 0 65535
* expect: 70 89.5 1 255
* level: ready 45 1
* level: ready 92 0
.end
