kulpumpsizer
============

kulpumpsizer sizes, netlists and draws cross-coupled charge pumps on the SKY130 kit. Its first
product is negpump, a -1X negative-rail pump for 1.8 V supplies.

.. toctree::
   :maxdepth: 1

   negpump_core
   oscillator
   phases
   model
   design_review
   runs
