"""Read-path model of hakea-retain: bitline differential, sense offset, read-disturb boundary and hold node."""
