* test deck
* expect: 50 69.5 16 65535
.end
