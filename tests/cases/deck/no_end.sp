Test bench without an end line

r1 a 0 1k
