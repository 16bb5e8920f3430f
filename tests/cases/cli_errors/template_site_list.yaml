site: [1, 2]
