Comparison in ngspice's control language
========================================

A bench line of the form ``let a = b > c ? x : y`` stopped the control section.

Cause
  ngspice's control language reads ``>`` as output redirection.

Fix
  Benches compare with ``gt`` inside ``if``, and take a maximum as
  ``0.5*(a+b+abs(a-b))``.
