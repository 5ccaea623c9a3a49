# coil: parameter expression rejected

## 1. Failure

The first coil.sp stopped every deck with a Formula() error on `rhalf = {2*pi*fq*ldiff/(2*q)}`.

## 2. Cause

The constant pi is not known to the parameter parser in a subcircuit .param line under the kit's .spiceinit.

## 3. Fix

The expression uses the number 6.2831853 for 2π.
