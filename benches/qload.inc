* Sampler output loads

* logic input pin and wire estimate on each output
Cqa0 qa0 0 12f
Cqa1 qa1 0 12f
Cqa2 qa2 0 12f
Cqa3 qa3 0 12f
Cqa4 qa4 0 12f
Cqa5 qa5 0 12f
Cqa6 qa6 0 12f
Cqa7 qa7 0 12f
Cqa8 qa8 0 12f
Cqa9 qa9 0 12f
Cqa10 qa10 0 12f
Cqb0 qb0 0 12f
Cqb1 qb1 0 12f
Cqb2 qb2 0 12f
Cqb3 qb3 0 12f
Cqb4 qb4 0 12f
Cqb5 qb5 0 12f
Cqb6 qb6 0 12f
Cqb7 qb7 0 12f
Cqb8 qb8 0 12f
Cqb9 qb9 0 12f
Cqb10 qb10 0 12f
