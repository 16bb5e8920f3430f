not: [a list
