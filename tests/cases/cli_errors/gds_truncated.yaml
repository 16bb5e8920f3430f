# A cell's GDS cut short: only its first `keep_bytes` bytes are left (not a readable GDS).
keep_bytes: 300
